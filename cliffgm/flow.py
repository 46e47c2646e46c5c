from pathlib import Path

from cliffgm import bias, cmfb, cmstep, divider, ladder, layout, netlist, predict, sizing, sizingfile, spec, vbdiv


def build(specification, source, corners, out, stored=None, workers=7):
    """Sizes, checks, predicts, netlists and lays out the cells of a specification into out. stored, a sizing.json,
    stands in for the transconductor sizing and for every later step whose table it holds."""
    out = Path(out)
    folder = out / specification.name

    # transconductors
    if stored:
        sized = sizingfile.load(stored, corners).need(*sizingfile.TRANSCONDUCTOR)
    else:
        result = sizing.run(folder / "sizing", corners, workers=workers, provisional=divider.with_dividers)
        result["spec"] = spec.record(specification, source)
        sized = sizingfile.Sizing(result, corners=corners)
        print(sizing.report(sized))
    sizingfile.write(sized, folder)
    sizing.check(sized)

    # dividers
    if "dividers" not in sized:
        result = divider.run(sized.to_dict(), folder / "divider", corners, workers=workers)
        result = sizing.finish(result, folder / "finish", corners, workers=workers)
        sized = sizingfile.Sizing(result, corners=corners)
        sizingfile.write(sized, folder)
        print(divider.report(sized))
    for line in sizingfile.check(sized):
        print(line)

    # ladder
    if "ladder" not in sized:
        result = ladder.run(sized.to_dict(), specification, folder / "ladder", corners, workers=workers)
        sized = sizingfile.Sizing(result, corners=corners)
        sizingfile.write(sized, folder)
    ladder.check(sized, specification)
    print(f"wrote {ladder.write(sized, folder)}")

    # common-mode amplifier and bias cell
    if "cmfb" not in sized:
        result = cmfb.run(sized.to_dict(), folder / "cmfb", corners, workers=workers)
        sized = sizingfile.Sizing(result, corners=corners)
    if "bias" not in sized:
        sized = sizingfile.Sizing(bias.run(sized, folder / "bias", corners, workers=workers), corners=corners)
        sizingfile.write(sized, folder)
        print(bias.report(sized))
        for line in bias.judge(bias.check(sized), bias.pending_keys(sizingfile.PENDING)):
            print(line)
    if "rows" not in sized["cmfb"]:
        result = cmfb.fit(sized.to_dict())
        result["cmfb"].update(cmfb.characterise(result, corners, folder / "cmfb" / "check", workers=workers,
                                                currents=cmfb.delivered(result)))
        sized = sizingfile.Sizing(result, corners=corners)
        sizingfile.write(sized, folder)
        print(cmfb.report(sized))

    # averager
    if "vbdiv" not in sized:
        sized = sizingfile.Sizing(vbdiv.run(sized.to_dict(), folder / "vbdiv", corners, workers=workers),
                                  corners=corners)
        sizingfile.write(sized, folder)
        print(vbdiv.report(sized))
    for line in sizingfile.check(sized):
        print(line)

    # prediction, unit geometries, netlists, layout and the common-mode step
    rows = predict.run(sized, corners, folder / "predict", workers=workers)
    print(f"wrote {predict.write(rows, sized, folder, verb='build')}")
    sizing.check_units(sizing.geometries(sized), corners, folder / "units", workers=workers)
    netlist.write(sized, out / "netlist")
    layout.build(sized, out / "layout", netlist_dir=out / "netlist")
    for line in cmstep.build(sized, corners, out / "netlist" / f"{netlist.TOP}.spice", folder / "i0.csv",
                             folder / "cmstep", folder / "cmstep.md", workers=workers):
        print(line)
    print(f"built {specification.name} into {out}")
