SITES = 4
COLUMNS = 3


def draw(cell):
    lower_n, lower_p = cell.band(0, "n", 1100), cell.band(0, "p", 2600)
    cell.place(lower_n, 0, ["VSS", "MN", "Y"])
    cell.place(lower_p, 0, ["VDD", "MP", "Y"])
    cell.pin("A", 0, 1680, 0, 1)
    cell.pin("Y", 0, 2100, 1, 2)
