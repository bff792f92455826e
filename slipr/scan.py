# ------------------------------------------------------------------------------
# slipr/scan.py  Transit-time scan decks and waveform measures
# ------------------------------------------------------------------------------

import re

import numpy as np

from . import spice

# Kit tt divided by each, largest tt last
DIVISORS    = (10000, 1000, 100)

# Significant digits of the written waveforms
SCAN_DIGITS = 15

_HEAD    = "set num_threads=1\n"
_DESTROY = re.compile(r"^destroy all$", re.M)
_TRAN    = re.compile(r"^tran\s", re.M)
_MEAS    = re.compile(r"^meas\s+tran\s+(\w+)\s+trig\s+(\S+)\s+val=(\S+)\s+(rise|fall)=(\d+)\s+"
                      r"targ\s+(\S+)\s+val=(\S+)\s+(rise|fall)=(\d+)\s*$", re.I)


class ScanError(ValueError):
    """A scan deck that can't be made or a waveform that can't be read"""


# ==============================================================================
# Decks
# ==============================================================================

def measures(deck):
    """Each transient's trig and targ measures, in deck order"""
    blocks = _DESTROY.split(deck)
    if len(blocks) < 2:
        raise ScanError("deck holds no transient ended by 'destroy all'")
    out = []
    for block in blocks[:-1]:
        if len(_TRAN.findall(block)) != 1:
            raise ScanError("a transient block of the deck holds no single tran line")
        found = []
        for line in block.splitlines():
            if not line.lower().startswith("meas "):
                continue
            match = _MEAS.match(line.strip())
            if not match:
                raise ScanError(f"measure not of the trig and targ form: {line.strip()}")
            name, trig, trig_val, trig_edge, trig_n, targ, targ_val, targ_edge, targ_n = match.groups()
            found.append({
                "name": name.lower(),
                "trig": (trig.lower(), float(trig_val), trig_edge.lower(), int(trig_n)),
                "targ": (targ.lower(), float(targ_val), targ_edge.lower(), int(targ_n)),
            })
        if not found:
            raise ScanError("a transient block of the deck measures nothing")
        out.append(found)
    return out


def vectors(block):
    """Vectors that one transient's measures read, in first use order"""
    names = []
    for item in block:
        for vector in (item["trig"][0], item["targ"][0]):
            if vector not in names:
                names.append(vector)
    return names


def wave_name(index):
    return f"wave_{index}.txt"


def wave_deck(deck):
    """Deck that also writes each transient's measured vectors in full"""
    if deck.count(_HEAD) != 1:
        raise ScanError(f"deck holds {deck.count(_HEAD)} lines '{_HEAD.strip()}'")
    blocks = measures(deck)
    parts = _DESTROY.split(deck)
    out = parts[0].replace(_HEAD, f"{_HEAD}set numdgt={SCAN_DIGITS}\nset wr_singlescale\n")
    for index, block in enumerate(blocks):
        if index:
            out += parts[index]
        out += f"wrdata {wave_name(index)} {' '.join(vectors(block))}\ndestroy all"
    return out + parts[-1], [wave_name(index) for index in range(len(blocks))]


# ==============================================================================
# Waveforms
# ==============================================================================

def read_wave(text, count):
    """Time and each vector of one written transient"""
    try:
        rows = spice.data_rows(text)
    except ValueError as error:
        raise ScanError(f"unparsed waveform line: {error}") from error
    if not rows:
        raise ScanError("waveform file holds no line")
    if {len(row) for row in rows} != {count + 1}:
        raise ScanError(f"waveform lines hold {sorted({len(row) for row in rows})} columns, "
                        f"expected {count + 1}")
    data = np.asarray(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ScanError("waveform holds a non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ScanError("waveform time does not increase")
    return data[:, 0], data[:, 1:]


def crossing(time, values, level, edge, number):
    """Time of a level's numbered crossing on one edge, linearly interpolated"""
    if edge == "rise":
        found = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    elif edge == "fall":
        found = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    else:
        raise ScanError(f"edge {edge!r} is neither rise nor fall")
    if len(found) < number:
        raise ScanError(f"{edge} crossing {number} of {level:g} V not found")
    i = found[number - 1]
    share = (level - values[i]) / (values[i + 1] - values[i])
    return float(time[i] + share * (time[i + 1] - time[i]))


def evaluate(block, text):
    """Each measure of one transient from its written waveform, in seconds"""
    names = vectors(block)
    time, data = read_wave(text, len(names))
    out = {}
    for item in block:
        ends = []
        for vector, level, edge, number in (item["trig"], item["targ"]):
            ends.append(crossing(time, data[:, names.index(vector)], level, edge, number))
        out[item["name"]] = ends[1] - ends[0]
        out[f"{item['name']}_at"] = max(abs(ends[0]), abs(ends[1]))
    return out


def resolution(at):
    """Smallest move of a measure resolved at its crossing times"""
    # Two crossing times each rounded in the last of SCAN_DIGITS digits
    return 2 * 10.0 ** (1 - SCAN_DIGITS) * at
