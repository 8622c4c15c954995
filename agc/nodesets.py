"""Starting guess of the AC benches' operating point, from the node voltages of a converged one

The AC benches (law, law_mc, bandwidth, stability) linearise the macro at an
operating point. From the bias lines' hints alone, ngspice's first Newton
iteration on the macro gives no finite voltage, and each operating point then
takes about 1,000 iterations of gmin stepping. Started from the node voltages
of a converged operating point at tt or at ss_cold, it takes a few. The hints only start the
iteration: op_check.inc still compares every AC run's operating point with a
transient from zero state.
"""
import math
import re

from agc.measure import MeasureError

# top-level nets of the core stimulus that are pins of the macro's blocks; the
# bias lines keep the stimulus's own hints, which the generator's run starts from
PIN_NETS = ("in", "vcm", "ictl", "icore", "out", "idet", "iref", "eni", "enb")
# the stability bench's integrator copies: their instances and the nets that drive them
COPIES = ("xintegrator", "xintegrator_top", "xintegrator_bottom")
COPY_NETS = tuple(f"{net}_{copy}" for copy in ("run", "top", "bottom") for net in ("iavg", "ictl")) + \
    tuple(f"ctl{copy}_{net}" for copy in ("run", "top", "bottom") for net in ("in", "foot"))
LINE = re.compile(r"^(\S+) = (\S+)$")


def parse_nodes(text):
    """Node voltages from the text of ngspice's `print all` after an operating point."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"unparsed line in the node list: {line!r}")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"unparsed value of {name}: {value!r}") from None
        if not math.isfinite(number):
            raise MeasureError(f"{name} is not finite")
        values[name] = number
    return values


def _copy_node(name):
    return name in COPY_NETS or name.split(".")[0] in COPIES


def hinted(values):
    """Hints of the core stimulus and of the integrator copies, in that order.

    Block-internal nets and pin nets are hinted; device-internal nodes, branch
    currents and nets that a bench source holds are not.
    """
    chosen = {name: value for name, value in values.items()
              if "#" not in name and not name.startswith("n.")
              and ("." in name or name in PIN_NETS or name in COPY_NETS)}
    core = {name: value for name, value in chosen.items() if not _copy_node(name)}
    copies = {name: value for name, value in chosen.items() if _copy_node(name)}
    missing = [name for name in PIN_NETS + COPY_NETS if name not in chosen]
    if missing:
        raise MeasureError(f"the node list lacks the nets {' '.join(missing)}")
    for part, label in ((core, "core stimulus"), (copies, "integrator copies")):
        if not any("." in name for name in part):
            raise MeasureError(f"the node list holds no block-internal net of the {label}")
    return core, copies


def nodeset_lines(values):
    return [f".nodeset v({name})={value:.6g}" for name, value in sorted(values.items())]
