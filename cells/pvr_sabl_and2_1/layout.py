"""Layout of pvr_sabl_and2_1."""

SITES = 11
COLUMNS = 19


def draw(cell):
    # lower row: the cross-coupled sense NMOS around the always-on device, then the DPDN in one strip
    lower_n = cell.band(0, "n", 980)
    cell.place(lower_n, 0, ["dyn", "MSN", "top", "MAO", "top_n", "MSN_N", "dyn_n"])
    cell.place(lower_n, 8, ["top", "MA", "mid", "MA_N", "top_n", "MB_N", "foot", "MB", "mid"])

    # upper row: every PMOS in one strip, output and footer NMOS below it
    upper_n, upper_p = cell.band(1, "n", 980), cell.band(1, "p", 2700)
    cell.place(upper_p, 3, ["Y", "MOP", "VDD", "MSP", "dyn", "MPC", "VDD", "MPC_N", "dyn_n", "MSP_N", "VDD",
                            "MOP_N", "Y_N"])
    cell.place(upper_n, 3, ["Y", "MON", "VSS", "MF", "foot"])
    cell.place(upper_n, 13, ["VSS", "MON_N", "Y_N"])

    # pins in the upper channel
    cell.pin("CLK", 1, 1260, 8, 11)

    # pins in the lower channel and the empty lower PMOS band, the inputs near their gates
    cell.pin("A", 0, 2100, 6, 11)
    cell.pin("B_N", 0, 2100, 13, 17)
    cell.pin("A_N", 0, 1680, 8, 11)
    cell.pin("B", 0, 2940, 13, 17)
    cell.pin("Y", 0, 2940, 0, 4)
    cell.pin("Y_N", 0, 1680, 13, 17)
