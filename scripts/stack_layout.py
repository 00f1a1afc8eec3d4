import sys

import klayout.db as db

core_gds, bank_gds, banks, out = sys.argv[1], sys.argv[2], int(sys.argv[3]), sys.argv[4]

stack = db.Layout()
stack.dbu = 0.001


def copy_top(path):
    source = db.Layout()
    source.read(path)
    cell = stack.create_cell(source.top_cell().name)
    cell.copy_tree(source.top_cell())
    return cell


# The bank shares the core's x, and each bank's lower edge meets the top
# edge of the cell below it.
core = copy_top(core_gds)
bank = copy_top(bank_gds)
top = stack.create_cell("bank_stack")
top.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
y = core.dbbox().top
for _ in range(banks):
    top.insert(db.DCellInstArray(bank.cell_index(), db.DTrans(0, y - bank.dbbox().bottom)))
    y += bank.dbbox().height()
stack.write(out)
