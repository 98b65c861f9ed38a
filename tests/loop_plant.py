from model.loop import Converter
from phase_plant import PERIOD, PhasePlant


class LoopPlant:
    """Phase plant and ring converter around the logic top: takes the top's outputs after an
    edge and gives the converter words to apply before a later edge.

    The words of the conversion started at edge n, whose stage-2 window sees the TIN of
    period n, are captured at edge n + 1. Forced TIN and a held or stopped divider reach the rings as they do in the circuit."""

    def __init__(self, f_low=0.7e9, f_high=1.4e9, rings_stuck=False, **plant):
        self.plant = PhasePlant(nl=f_low * PERIOD, nh=f_high * PERIOD, **plant)
        self.rings_stuck = rings_stuck
        self.converter = Converter(f_low, f_high)
        self.queue = [(0, 0, 0, 0)]

    def words(self):
        d1, c2, p2, t2 = self.queue[0]
        return {"d1": d1, "c2": c2, "p2": p2, "t2": t2}

    def period(self, out):
        units = bin(out["fine"]).count("1")
        held = out["div_hold"] or not out["dco_en"]
        _, tin = self.plant.period(out["coarse"], units, held, out["div_trim"], None)
        if out["force_lo"]:
            tin = 0.0
        elif out["force_hi"]:
            tin = PERIOD
        if self.rings_stuck:
            tin = PERIOD / 2
        if out["tdc_en"]:
            words = self.converter.convert(tin)
            self.converter.run(tin, PERIOD)
        else:
            words = (0, 0, 0, 0)
        self.queue = self.queue[1:] + [words]
        return tin
