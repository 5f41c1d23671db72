"""Layout of pvr_tdpl_and2_1."""

SITES = 10
COLUMNS = 17


def draw(cell):
    # lower row: sense NMOS, always-on device and DPDN, with the PMOS band left empty
    lower_n = cell.band(0, "n", 980)
    cell.place(lower_n, 0, ["dyn", "MSN", "top", "MA", "mid", "MB", "foot", "MB_N", "top_n", "MSN_N", "dyn_n"])
    cell.place(lower_n, 12, ["top", "MAO", "top_n", "MA_N", "mid"])

    # upper row: every PMOS in one strip, output, discharge and footer NMOS below it
    upper_n, upper_p = cell.band(1, "n", 980), cell.band(1, "p", 2700)
    cell.place(upper_p, 0, ["Y", "MOP", "VDD", "MHA", "vhead", "MSP", "dyn", "MPC", "vhead", "MPC_N", "dyn_n",
                            "MSP_N", "vhead", "MHB", "VDD", "MOP_N", "Y_N"])
    cell.place(upper_n, 0, ["Y", "MON", "VSS", "MD", "dyn"])
    cell.place(upper_n, 6, ["VSS", "MF", "foot"])
    cell.place(upper_n, 12, ["dyn_n", "MD_N", "VSS", "MON_N", "Y_N"])

    # MAO's gate reaches VDD without a strap, because the router can run its poly straight up
    # through the empty lower PMOS band to the rail

    # pins in the upper channel
    cell.pin("DISCHARGE", 1, 1260, 2, 5)
    cell.pin("EVAL", 1, 1260, 7, 10)

    # pins in the empty lower PMOS band
    cell.pin("A", 0, 2100, 0, 3)
    cell.pin("B", 0, 2520, 2, 5)
    cell.pin("B_N", 0, 2520, 7, 10)
    cell.pin("A_N", 0, 2520, 13, 16)
    cell.pin("Y", 0, 2940, 0, 3)
    cell.pin("Y_N", 0, 2940, 12, 16)
