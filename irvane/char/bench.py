# ------------------------------------------------------------------------------
# bench.py: characterisation testbench around one extracted cell
# ------------------------------------------------------------------------------

import contextlib
import math
import os

import numpy as np

from irvane.char.engine import OPTIONS, Spice

MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

# output force switch: 1 ohm on, 1e15 ohm off
FORCE_MODEL = ".model swforce sw vt=0.5 vh=0.1 ron=1 roff=1e15"

# ngspice's own gmin, restored after a leakage run
DEFAULT_GMIN = 1e-12

# slew thresholds of the library, as shares of the supply
SLEW_LOW = 0.2
SLEW_HIGH = 0.8


class Corner:
    def __init__(self, name, process, vdd, temp, scale):
        self.name = name
        self.process = process
        self.vdd = vdd
        self.temp = temp
        self.scale = scale


def ramp_length(slew):
    """Full length of a straight ramp whose 20 % to 80 % time is the slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


class Wave:
    """Piecewise-linear input: a start level and straight ramps centred on their 50 % times."""

    def __init__(self, start):
        self.points = [(0.0, float(start))]

    def to(self, level, centre, slew):
        half = 0.5 * ramp_length(slew)
        last_time, last_level = self.points[-1]
        begin = centre - half
        if begin <= last_time:
            raise ValueError("ramps of one input overlap or start before zero")
        self.points.append((begin, last_level))
        self.points.append((centre + half, float(level)))
        return self

    def pwl(self):
        flat = []
        for t, v in self.points + [(1e3, self.points[-1][1])]:
            flat += [f"{t:.9g}", f"{v:.6g}"]
        return " ".join(flat)


def stop_time(time, unit):
    """Run length rounded up to a hundredth of a unit. ngspice is handed the stop time to
    six digits, and a run that ends short of the asked time is refused."""
    step = unit / 100
    return math.ceil(time / step) * step


def pulse(wave, centre, width, slew, level=0.0):
    """A pulse to `level` on a wave that stands at its last level, its edges centred
    `width` apart.

    Edges closer than their own ramps add up, as sign-off draws them, so a pulse
    shorter than its ramp never reaches the far rail.
    """
    standing = wave.points[-1][1]
    length = ramp_length(slew)

    def value(t):
        away = np.clip((t - centre + length / 2) / length, 0.0, 1.0)
        back = np.clip((t - centre - width + length / 2) / length, 0.0, 1.0)
        return standing + (level - standing) * float(away - back)

    corners = sorted({centre - length / 2, centre + length / 2,
                      centre + width - length / 2, centre + width + length / 2})
    if corners[0] <= wave.points[-1][0]:
        raise ValueError("pulse starts before the last ramp of its wave ends")
    wave.points += [(t, value(t)) for t in corners]
    return wave


class Bench:
    """One cell instance with a source on every input, a load and a force switch on every output."""

    def __init__(self, folder, cell, netlist, ports, inputs, outputs, corner):
        self.folder = os.path.abspath(folder)
        self.cell = cell
        self.inputs = [p.lower() for p in inputs]
        self.outputs = [p.lower() for p in outputs]
        self.corner = corner
        os.makedirs(self.folder, exist_ok=True)
        deck = os.path.join(self.folder, f"{cell}.sp")
        with open(deck, "w") as handle:
            handle.write(self.deck(netlist, ports))
        self.spice = Spice(self.folder)
        self.spice.load(deck)

    def deck(self, netlist, ports):
        vdd = self.corner.vdd
        models = os.path.expandvars(MODELS)
        lines = [f"* {self.cell} characterisation at {self.corner.name}",
                 f".lib {models} {self.corner.process}",
                 f".temp {self.corner.temp}",
                 f".include {os.path.abspath(netlist)}",
                 f"xdut {' '.join(p.lower() for p in ports)} {self.cell}",
                 f"vvdd vdd 0 {vdd}",
                 "vvss vss 0 0",
                 FORCE_MODEL]
        for name in self.inputs:
            lines.append(f"v{name} {name} 0 pwl(0 0 1000 0)")
        for name in self.outputs:
            lines += [f"cload_{name} {name} 0 1f",
                      f"vforce_{name} force_{name} 0 pwl(0 0 1000 0)",
                      f"vgate_{name} gate_{name} 0 pwl(0 0 1000 0)",
                      f"sforce_{name} {name} force_{name} gate_{name} 0 swforce"]
        lines += [OPTIONS, ".end", ""]
        return "\n".join(lines)

    # --------------------------------------------------------------------------
    # runs
    # --------------------------------------------------------------------------

    def run(self, waves, loads, stop, forces=None, max_step=None, gmin=None):
        """One transient run with every input, load and force set afresh.

        `forces` maps an output to (level wave, release time or None for held).
        """
        forces = forces or {}
        for name in self.inputs:
            self.spice.command(f"alter @v{name}[pwl] = [ {waves[name].pwl()} ]")
        for name in self.outputs:
            self.spice.command(f"alter cload_{name} = {loads[name]:.6g}")
            if name in forces:
                level, release = forces[name]
                gate = Wave(1.0) if release is None else Wave(1.0).to(0.0, release, 1e-9)
            else:
                level, gate = Wave(0.0), Wave(0.0)
            self.spice.command(f"alter @vforce_{name}[pwl] = [ {level.pwl()} ]")
            self.spice.command(f"alter @vgate_{name}[pwl] = [ {gate.pwl()} ]")
        vectors = ([f"v({n})" for n in self.inputs + self.outputs]
                   + [f"i(v{n})" for n in self.inputs]
                   + [f"i(vforce_{n})" for n in self.outputs]
                   + ["i(vvdd)", "i(vvss)"])
        unit = 1e-6 * self.corner.scale
        max_step = max_step if max_step is not None else unit / 20
        with self._gmin(gmin):
            vectors = self.spice.tran(max_step / 10, stop, vectors, max_step)
        return Trace(vectors, self.corner.vdd)

    @contextlib.contextmanager
    def _gmin(self, gmin):
        if gmin is None:
            yield
            return
        self.spice.command(f"option gmin={gmin:.3g}")
        try:
            yield
        finally:
            self.spice.command(f"option gmin={DEFAULT_GMIN:.3g}")

    def static(self, levels, gmin):
        """Operating point with every input held; returns the power of all sources."""
        for name in self.inputs:
            self.spice.command(f"alter @v{name}[pwl] = [ {Wave(levels[name]).pwl()} ]")
        for name in self.outputs:
            self.spice.command(f"alter @vgate_{name}[pwl] = [ {Wave(0.0).pwl()} ]")
        names = [f"i(v{n})" for n in self.inputs] + ["i(vvdd)"]
        with self._gmin(gmin):
            currents = self.spice.operating_point(names)
        power = -currents["i(vvdd)"] * self.corner.vdd
        for name in self.inputs:
            power -= currents[f"i(v{name})"] * levels[name]
        return power

    def close(self):
        self.spice.close()


class Trace:
    """Waveforms of one run, by node or source name."""

    def __init__(self, vectors, vdd):
        self.vectors = vectors
        self.vdd = vdd
        self.time = vectors["time"]

    def v(self, node):
        return self.vectors[f"v({node.lower()})"]

    def i(self, source):
        return self.vectors[f"i({source.lower()})"]

    def supply_power(self):
        """Power delivered by VDD, positive when the supply delivers."""
        return -self.i("vvdd") * self.vdd

    def source_power(self, inputs):
        """Power delivered by the supply and every input source."""
        total = self.supply_power()
        for name in inputs:
            total = total - self.i(f"v{name}") * self.v(name)
        return total

