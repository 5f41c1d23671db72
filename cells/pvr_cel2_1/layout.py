"""Layout of pvr_cel2_1."""

SITES = 7
COLUMNS = 8


def draw(cell):
    # lower row: both stacks with the output inverter
    lower_n, lower_p = cell.band(0, "n", 980), cell.band(0, "p", 2500)
    cell.place(lower_n, 0, ["Y", "MON", "VSS", "MN2", "n1", "MN1", "n"])
    cell.place(lower_p, 0, ["Y", "MOP", "VDD", "MP1", "p1", "MP2", "n"])

    # upper row: the keeper
    upper_n, upper_p = cell.band(1, "n", 980), cell.band(1, "p", 2700)
    cell.place(upper_n, 1, ["n", "MKN1", "k2", "MKN2", "k3", "MKN3", "VSS"])
    cell.place(upper_p, 1, ["n", "MKP2", "k1", "MKP1", "VDD"])

    # pins in the channels
    cell.pin("A", 0, 1680, 2, 6)
    cell.pin("B", 0, 1260, 2, 6)
    cell.pin("Y", 1, 1680, 1, 5)
