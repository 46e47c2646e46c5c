from concurrent import futures
from pathlib import Path

from cliffgm import (ROOT, bias, cmfb, cmstep, divider, floorplan, ladder, layout, netlist, parasitics, predict, sizing,
                     sizingfile, spec, spice, vbdiv)

PENDING = ROOT / "signoff" / "pending"
# the sizers in the order of the build, each of which checks its own table of a sizing
SIZERS = (sizing, divider, ladder, cmfb, bias, vbdiv)


def validate(data, names, where):
    for sizer in SIZERS:
        sizer.validate(data, names, where)


def _sized(data, source="the sizing", corners=None):
    found = sizingfile.Sizing(data, source, corners)
    validate(data, found.names, found.source)
    return found


def load(path, corners=None):
    """A stored sizing, checked by the schema and then by every sizer in turn."""
    return _sized(sizingfile.read(path), Path(path), corners)


def checked(value, corners=None):
    """A checked Sizing of a path, of a table or of a Sizing."""
    if isinstance(value, sizingfile.Sizing):
        validate(value.to_dict(), value.names, value.source)
        return value
    if isinstance(value, (str, Path)):
        return load(value, corners)
    return _sized(value, corners=corners)


def check(sized, pending=PENDING):
    """Every design check of a built sizing, as a fresh build runs them; returns the misses that pending lists."""
    sized = checked(sized).need(*sizingfile.TRANSCONDUCTOR, "dividers", "thd")
    sizing.check(sized)
    divider.check_impedance(sized["dividers"]["impedance"])
    divider.check_input(sized["dividers"]["input"])
    found = divider.judge(divider.check(sized), divider.pending_keys(pending))
    if "cmfb" in sized and "rows" in sized["cmfb"]:
        found += cmfb.judge(cmfb.check(sized), cmfb.pending_keys(pending))
    if "bias" in sized:
        found += bias.judge(bias.check(sized), bias.pending_keys(pending))
    if "vbdiv" in sized:
        found += vbdiv.judge(vbdiv.check(sized), vbdiv.pending_keys(pending))
    return found


def report(sized):
    """sizing.md: the report of every sizer whose results the sizing holds, in the order of the build."""
    text = sizing.report(sized)
    if "dividers" in sized:
        text += "\n" + divider.report(sized)
    if "cmfb" in sized and "rows" in sized["cmfb"]:
        text += "\n" + cmfb.report(sized)
    if "bias" in sized:
        text += "\n" + bias.report(sized)
    if "vbdiv" in sized:
        text += "\n" + vbdiv.report(sized)
    return text


def write(sized, folder):
    """sizing.json and sizing.md of a sizing; i0.csv comes from the predictor alone."""
    sized = checked(sized).need(*sizingfile.TRANSCONDUCTOR)
    path = sizingfile.write(sized, folder)
    (Path(folder) / "sizing.md").write_text(report(sized))
    return path


def build(specification, source, corners, out, stored=None, workers=7):
    """Sizes, checks, predicts, netlists and lays out the cells of a specification into out. stored, a sizing.json,
    stands in for the transconductor sizing and for every later step whose table it holds. No more than workers
    ngspice runs are under way at once, and a deck that the build ran already is not run again."""
    with spice.session(workers) as memo:
        _build(specification, source, corners, out, stored, workers)
    print(f"ngspice ran {memo.runs} decks, and {memo.hits} runs were taken from earlier runs of the same deck")


def _build(specification, source, corners, out, stored, workers):
    out = Path(out)
    folder = out / specification.name

    # transconductors
    if stored:
        sized = load(stored, corners).need(*sizingfile.TRANSCONDUCTOR)
    else:
        result = sizing.run(folder / "sizing", corners, workers=workers, provisional=divider.with_dividers)
        result["spec"] = spec.record(specification, source)
        sized = checked(result, corners)
        print(sizing.report(sized))
    write(sized, folder)
    sizing.check(sized)

    # dividers
    if "dividers" not in sized:
        result = divider.run(sized.to_dict(), folder / "divider", corners, workers=workers)
        result = sizing.finish(result, folder / "finish", corners, workers=workers)
        sized = checked(result, corners)
        write(sized, folder)
        print(divider.report(sized))
    for line in check(sized):
        print(line)

    # ladder
    if "ladder" not in sized:
        fed = parasitics.load(ROOT / "views" / specification.name / "wiring.json")
        result = ladder.run(sized.to_dict(), specification, folder / "ladder", corners, workers=workers, wiring=fed)
        sized = checked(result, corners)
        write(sized, folder)
    ladder.check(sized, specification)
    print(f"wrote {ladder.write(sized, folder)}")

    # common-mode amplifier and bias cell
    if "cmfb" not in sized:
        result = cmfb.run(sized.to_dict(), folder / "cmfb", corners, workers=workers)
        sized = checked(result, corners)
    if "bias" not in sized:
        sized = checked(bias.run(sized, folder / "bias", corners, workers=workers), corners)
        write(sized, folder)
        print(bias.report(sized))
        for line in bias.judge(bias.check(sized), bias.pending_keys(PENDING)):
            print(line)
    if "rows" not in sized["cmfb"]:
        result = cmfb.fit(sized.to_dict())
        result["cmfb"].update(cmfb.characterise(result, corners, folder / "cmfb" / "check", workers=workers,
                                                currents=cmfb.delivered(result)))
        sized = checked(result, corners)
        write(sized, folder)
        print(cmfb.report(sized))

    # averager
    if "vbdiv" not in sized:
        sized = checked(vbdiv.run(sized.to_dict(), folder / "vbdiv", corners, workers=workers), corners)
        write(sized, folder)
        print(vbdiv.report(sized))
    for line in check(sized):
        print(line)

    # prediction, unit geometries, layout and the common-mode step side by side; the runs of the step at a corner
    # start once the I0 of that corner is predicted
    netlist.write(sized, out / "netlist")
    currents = {corner.name: futures.Future() for corner in corners}

    def hand_on(row):
        if not currents[row["corner"]].done():
            currents[row["corner"]].set_result(predict.stored(row))

    # a waiting run must never be left waiting, whether the prediction fails or skips a corner
    def predicted():
        try:
            rows = predict.run(sized, corners, folder / "predict", workers=workers, finished=hand_on)
            for row in rows:
                hand_on(row)
            return predict.write(rows, sized, folder, verb="build")
        finally:
            for name, current in currents.items():
                if not current.done():
                    current.set_exception(predict.PredictError(f"no I0 was predicted at {name}"))

    def drawn():
        return floorplan.build(sized, out / "layout", layout.build(sized, out / "layout", netlist_dir=out / "netlist"))

    written, _, _, printed = spice.together(
        predicted,
        lambda: sizing.check_units(sizing.geometries(sized), corners, folder / "units", workers=workers),
        drawn,
        lambda: cmstep.build(sized, corners, out / "netlist" / f"{netlist.TOP}.spice", folder / "i0.csv",
                             folder / "cmstep", folder / "cmstep.md", workers=workers,
                             currents=lambda name: currents[name].result()))
    print(f"wrote {written}")
    for line in printed:
        print(line)
    print(f"built {specification.name} into {out}")
