import math

from cliffgm import acmeasure

FREQUENCY = acmeasure.REFERENCE_HZ


class LineGainError(RuntimeError):
    pass


def supplies(specification):
    """The least, middle and greatest VDD of the supply range of the specification."""
    try:
        low, high = (float(value) for value in specification["supply"])
    except (KeyError, TypeError, ValueError) as error:
        raise LineGainError(f"the specification gives no supply range of two numbers: {error}") from error
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise LineGainError(f"the supply range {low:g} to {high:g} V does not rise from above 0")
    return low, (low + high) / 2, high


def name(supply):
    """The figure of the gain at a supply, gain_1v62_db at 1.62 V."""
    return f"gain_{supply:.2f}".replace(".", "v") + "_db"


def gains(figures, supplies_):
    """The gain at every supply from the printed figures gain0, gain1 ..., one a supply in its order."""
    found = {}
    for index, supply in enumerate(supplies_):
        value = figures.get(f"gain{index}")
        if value is None:
            raise LineGainError(f"the bench printed no gain at {supply:g} V (gain{index})")
        if not math.isfinite(value):
            raise LineGainError(f"the gain at {supply:g} V is {value}")
        found[supply] = float(value)
    return found


def shift(gains_):
    """The greatest less the least gain, over two or more supplies."""
    if len(gains_) < 2:
        raise LineGainError(f"{len(gains_)} gain given, not two or more")
    return max(gains_.values()) - min(gains_.values())
