"""Layout of pvr_sabl_inv_1."""

SITES = 8
COLUMNS = 13


def draw(cell):
    # lower row: the cross-coupled sense NMOS around the always-on device, then the one-pair DPDN
    lower_n = cell.band(0, "n", 980)
    cell.place(lower_n, 0, ["dyn", "MSN", "top", "MAO", "top_n", "MSN_N", "dyn_n"])
    cell.place(lower_n, 8, ["top", "MA_N", "foot", "MA", "top_n"])

    # upper row: every PMOS in one strip, output and footer NMOS below it
    upper_n, upper_p = cell.band(1, "n", 980), cell.band(1, "p", 2700)
    cell.place(upper_p, 0, ["Y", "MOP", "VDD", "MSP", "dyn", "MPC", "VDD", "MPC_N", "dyn_n", "MSP_N", "VDD",
                            "MOP_N", "Y_N"])
    cell.place(upper_n, 0, ["Y", "MON", "VSS", "MF", "foot"])
    cell.place(upper_n, 10, ["VSS", "MON_N", "Y_N"])

    # pins in the upper channel
    cell.pin("CLK", 1, 1260, 5, 8)

    # pins in the empty lower PMOS band, the inputs over their gates
    cell.pin("A_N", 0, 2100, 7, 11)
    cell.pin("A", 0, 2520, 9, 12)
    cell.pin("Y", 0, 2940, 0, 3)
    cell.pin("Y_N", 0, 2940, 9, 12)
