"""Planted faults: generator options, each owned by one block and caught by one check."""
FAULTS = {
    "coarse_short_medium": ("tuning_dac", "coarse_step_dnl"),   # a coarse unit short of one medium cell
    "msb_half": ("tail_dac", "tail_dac_dnl"),                   # tail-DAC MSB mirror at half width
    "pair_half": ("core", "startup_margin"),                    # cross-coupled pair at half width
}


def for_block(fault, block: str):
    """The fault if it belongs to `block`, else None; unknown faults are an error."""
    if fault is None:
        return None
    if fault not in FAULTS:
        raise ValueError(f"unknown fault '{fault}'; known: {', '.join(FAULTS)}")
    return fault if FAULTS[fault][0] == block else None
