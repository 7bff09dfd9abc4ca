# Two entry points: `make` (generate and sign off the default DCO as far as the project goes) and `make test`.
VARIANT ?= dco2g4
VENV := .venv
PY := $(VENV)/bin/python
DTB := $(VENV)/bin/digitunebank

.PHONY: all test bench release clean

all: $(DTB)
	$(DTB) signoff $(VARIANT)

$(DTB): pyproject.toml
	test -x $(PY) || python3 -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $(DTB)

test: $(DTB)
	$(PY) -m pytest -q tests

bench: $(DTB)
	$(PY) -m digitunebank.bench $(VARIANT)

# A release is tagged only while every row of spec/unmet.yaml stands out of reach (analysis and three recorded
# attempts); otherwise it is refused with the rows.
release: $(DTB)
	$(PY) -m digitunebank.unmet --release --file spec/unmet.yaml
	git tag -a v$$($(PY) -c 'import importlib.metadata as m; print(m.version("digitunebank"))') -m "digitunebank release"

clean:
	rm -rf build
