"""Layout of pvr_tdpl_inv_1."""

SITES = 11
COLUMNS = 19


def draw(cell):
    # lower row: the cross-coupled sense NMOS around the always-on device, then the one-pair DPDN
    lower_n = cell.band(0, "n", 980)
    cell.place(lower_n, 0, ["dyn", "MSN", "top", "MAO", "top_n", "MSN_N", "dyn_n"])
    cell.place(lower_n, 8, ["top", "MA_N", "foot", "MA", "top_n"])

    # upper row: every PMOS in one strip, output, discharge and footer NMOS below it
    upper_n, upper_p = cell.band(1, "n", 980), cell.band(1, "p", 2700)
    cell.place(upper_p, 2, ["Y", "MOP", "VDD", "MHA", "vhead", "MSP", "dyn", "MPC", "vhead", "MPC_N", "dyn_n",
                            "MSP_N", "vhead", "MHB", "VDD", "MOP_N", "Y_N"])
    cell.place(upper_n, 2, ["Y", "MON", "VSS", "MD", "dyn"])
    # The footer and the EVAL pin sit centred under the precharge pair, so that EVAL couples
    # about equally into dyn and dyn_n. With the footer one column to the left, EVAL's wiring
    # passed closer to dyn_n and the cell's NED after extraction was 1.34 %.
    cell.place(upper_n, 9, ["VSS", "MF", "foot"])
    cell.place(upper_n, 14, ["dyn_n", "MD_N", "VSS", "MON_N", "Y_N"])

    # MAO's gate reaches VDD by poly through the empty lower PMOS band, as in the AND gate

    # pins in the upper channel
    cell.pin("DISCHARGE", 1, 1680, 2, 5)
    cell.pin("EVAL", 1, 1260, 8, 12)

    # pins in the empty lower PMOS band, the inputs over their gates
    cell.pin("A_N", 0, 2100, 8, 11)
    cell.pin("A", 0, 2520, 9, 14)
    cell.pin("Y", 0, 2940, 0, 3)
    cell.pin("Y_N", 0, 2940, 15, 18)
