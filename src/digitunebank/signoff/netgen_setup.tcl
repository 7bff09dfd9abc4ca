# digitunebank netgen setup: the kit's sky130A rules, then tighter matching of two device kinds.
source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

# Metal resistors: the kit allows 1000 % (tolerance 10.0) on W/L of the res_generic_* metal resistors; a
# resistor that stands in for a wire (the spiral's rm5 marker) must match like any other device: 1 %.
foreach dev {sky130_fd_pr__res_generic_l1 sky130_fd_pr__res_generic_m1 sky130_fd_pr__res_generic_m2
             sky130_fd_pr__res_generic_m3 sky130_fd_pr__res_generic_m4 sky130_fd_pr__res_generic_m5} {
    foreach c {1 2} {
        if {[lsearch [set cells$c] $dev] >= 0} {
            property "-circuit$c $dev" tolerance {l 0.01} {w 0.01}
        }
    }
}

# MOSFETs: the kit allows 1 % on W and L, compared after parallel devices are merged (W adds). One 5 nm grid
# step on one finger of a large merged device is far less: 0.005 / 192 um (the tail DAC's MSB mirror, 16 units
# of 12 um) = 2.6e-5, 0.005 / 120 um (a pair side) = 4.2e-5; a drawn width one grid step off must fail LVS.
# netgen compares |a - b| against tol x the mean of a and b (relative); Magic writes the widths of identical
# fingers as identical numbers and their sums are exact to ~1e-15, so 1e-5 only lets float rounding through.
# tests/test_gates_layout.py holds this below one grid step on the tile's largest merged device.
set dtb_mos_tol 1e-5
foreach c {1 2} {
    foreach dev [set cells$c] {
        if {[regexp {^sky130_fd_pr__[np]fet_} $dev]} {
            property "-circuit$c $dev" tolerance [list w $dtb_mos_tol] [list l $dtb_mos_tol]
        }
    }
}
