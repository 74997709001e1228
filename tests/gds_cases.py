import klayout.db as db


def write_gds(path, shapes, extra_tops=(), extra_layer=(1, 0)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for name in extra_tops:
        layout.create_cell(name).shapes(layout.layer(*extra_layer)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def run_main(main, capsys, *args):
    status = main([str(arg) for arg in args])
    output = capsys.readouterr()
    return status, output.out.splitlines(), output.err
