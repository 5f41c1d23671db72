"""Layout of pvr_sabl_xor2_1."""

SITES = 12
COLUMNS = 21


def draw(cell):
    # lower row: the cross-coupled sense NMOS around the always-on device, then the DPDN in one strip
    lower_n = cell.band(0, "n", 980)
    cell.place(lower_n, 0, ["dyn", "MSN", "top", "MAO", "top_n", "MSN_N", "dyn_n"])
    cell.place(lower_n, 8, ["p", "MA", "top", "MA_N", "q", "MA2", "top_n", "MA_N2", "p", "MB_N", "foot", "MB", "q"])

    # upper row: every PMOS in one strip, output and footer NMOS below it
    upper_n, upper_p = cell.band(1, "n", 980), cell.band(1, "p", 2700)
    cell.place(upper_p, 4, ["Y", "MOP", "VDD", "MSP", "dyn", "MPC", "VDD", "MPC_N", "dyn_n", "MSP_N", "VDD",
                            "MOP_N", "Y_N"])
    cell.place(upper_n, 4, ["Y", "MON", "VSS", "MF", "foot"])
    cell.place(upper_n, 14, ["VSS", "MON_N", "Y_N"])

    # pins in the upper channel
    cell.pin("CLK", 1, 1260, 8, 11)

    # pins in the empty lower PMOS band, the inputs over their gates
    cell.pin("A", 0, 2100, 9, 13)
    cell.pin("B_N", 0, 2100, 15, 18)
    cell.pin("A_N", 0, 2520, 10, 15)
    cell.pin("B", 0, 2520, 17, 20)
    cell.pin("Y", 0, 2940, 0, 3)
    cell.pin("Y_N", 0, 2940, 15, 20)
