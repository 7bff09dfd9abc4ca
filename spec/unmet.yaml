# Figures the project does not meet yet: one row per figure (what, where it is measured, the figure, the
# limit, why, what would close it). CI prints this list at the end of every run; `make release` refuses while
# it holds a row. The check that measures each figure calls digitunebank.unmet.hold(id, ...): a miss that is not
# listed here fails the run, and so does a listed figure that is met now (remove its row then).
rows: []
