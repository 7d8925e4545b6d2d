# Second simulation of the input-device noise term

import math

import numpy as np

from . import devices, spice


def device_lines(tag, size, vgs):
    """One input device, biased at the table's gate voltage through a choke and
    AC-coupled to the node x, with its drain on a source at VDS."""
    device, w, l, nf = size
    sense = 1 if device == "nmos" else -1
    return f"""V{tag}bias bias{tag} 0 {sense * vgs}
L{tag}choke bias{tag} g{tag} 1e12
C{tag}in x g{tag} 1
X{tag} d{tag} g{tag} 0 0 sg13_hv_{device} w={w}u l={l}u ng={nf}
V{tag}drain d{tag} 0 {sense * devices.VDS}"""


def stage_deck(rows, temp, c_antenna, c_node):
    """Deck of the EMF, the antenna capacitance, the rest of the node capacitance
    and the input devices of the table rows, printing each drain current and
    the EMF-referred noise of the devices.

    The drain currents of an NMOS and a PMOS device both fall as their gate
    rises, so their sense sources add in phase. The 1e12 H choke gives the
    node a DC path without noise.
    """
    tags = [f"m{number}" for number in range(len(rows))]
    bodies = "\n".join(device_lines(tag, (row["device"], row["w_um"], row["l_um"], row["nf"]), row["vgs_v"])
                       for tag, row in zip(tags, rows))
    sums, echoes = [], []
    previous = "0"
    for tag in tags:
        sums.append(f"H{tag} sum{tag} {previous} V{tag}drain 1")
        echoes.append(f"let ids_{tag} = abs(i(v{tag}drain))\necho \"ids_{tag} = $&ids_{tag}\"")
        previous = f"sum{tag}"
    newline = "\n"
    return f"""* EMF-referred noise of the input devices
{spice.corner_header(temp)}
Vemf emf 0 dc 0 ac 1
Cantenna emf x {c_antenna}
Cnode x 0 {c_node}
Lnode x 0 1e12
{bodies}
{newline.join(sums)}
.control
op
{newline.join(echoes)}
noise v({previous}) vemf dec {devices.SWEEP_PER_DECADE} {devices.SWEEP_START:g} {devices.SWEEP_STOP:g}
setplot noise1
print frequency inoise_spectrum
.endc
.end
"""


def emf_noise(text):
    """EMF-referred noise at the row frequencies from a stage deck's log."""
    frequencies, noise = spice.spectrum(text, "inoise_spectrum", devices.SWEEP_POINTS)
    logs = np.log10(frequencies)
    return {name: float(10 ** np.interp(math.log10(frequency), logs, np.log10(noise)))
            for name, frequency in devices.FREQUENCIES.items()}
