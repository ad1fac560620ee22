"""Search for the least-power sizes"""

import math
from dataclasses import replace
from itertools import product

import numpy as np

from lapwing.gmid import TABLE_FOLDER, Table
from lapwing.sizing.choice import Candidate, _screen, choose, worst_overshoot
from lapwing.sizing.hold import (evaluate, hold_loop, hold_network, meets_targets,
                                 supply_current)
from lapwing.sizing.margins import network_margins
from lapwing.sizing.noise import noise_estimate, noise_factor, sampled_noise, thermal_density
from lapwing.sizing.ota import (LOOKUP_COLUMNS, Capacitors, Device, _electrical, _ota, gain_db,
                                headroom, small_signal)
from lapwing.sizing.settling import SettlingMap, _standard_forms
from lapwing.sizing.targets import (
    BAND, CAP_SPREAD, CURRENT_GRID, FIRST_KINDS, HEADROOM, HEADROOM_TEMPS, INPUT_COMMON_MODE,
    KINDS, LOOP_TEMPS, MAX_POWER, MIN_GAIN_DB, MIN_GAIN_HOT_DB, MIN_GAIN_MARGIN,
    MIN_PHASE_MARGIN, MIN_WIDTH, NOISE_PLAN, NOISE_TEMP, OTHER_CURRENT, OUTPUT_COMMON_MODE,
    OUTPUT_SWING, OVERSHOOT_SHARE, SAMPLING_CAP, SECOND_KINDS, SUMMING_EXTRA, TARGET_SETTLE,
    VDD_LOW, VDD_NOMINAL, WIDTH_GRID)


# Search grid
# The levers against the shelf and the noise are a lower gm/ID for the pair at a higher current,
# a cascode sink that makes the cascode carry more current than the pair, a larger Cc with the
# first-stage current (through the unity-gain frequency gm1/Cc), a share of Cc on the PMOS
# cascode's source, PMOS loads and second-stage sinks at low gm/ID and long L (KINDS), and a load
# capacitor at each OTA output. With Cc split, both cascodes carry compensation current and the
# shelf falls to beta gm1/(gmc + gmp) for the same first-stage current.
COMPENSATION_CAPS = np.arange(2.0, 8.01, 1.0) * 1e-12
COMPENSATION_SPLITS = np.array([0.0, 0.25, 0.5, 0.75])
UNITY_FREQUENCIES = np.arange(30e6, 70.1e6, 10e6)
PAIR_GM_IDS = np.array([6.0, 8.0, 10.0, 12.0])
CASCODE_GM_IDS = np.array([16.0, 20.0, 24.0])
SINK_SHARES = np.array([0.0, 0.25, 0.5, 1.0])
SECOND_CURRENTS = np.arange(150e-6, 900.1e-6, 50e-6)
SECOND_GM_IDS = np.array([4.0, 5.0, 6.0, 7.0, 8.0, 10.0])
OUTPUT_LOAD_CAPS = np.arange(0.0, 5.01, 1.0) * 1e-12
CROSS_CHUNK = 200
SCREEN_CHUNK = 1024
SCREEN_LIMIT = 200000


def _progress(message):
    print(message, flush=True)


def _lookup(table, name, gm_id):
    """Vectorised lookup on the strong-inversion branch; nan outside the table."""
    gm_ids = table.branch["gm_id"][::-1]
    values = table.branch[name][::-1]
    gm_id = np.asarray(gm_id, dtype=float)
    result = np.interp(gm_id, gm_ids, values)
    return np.where((gm_id >= gm_ids[0]) & (gm_id <= gm_ids[-1]), result, np.nan)


def _lookup_density(table, name, density):
    """Vectorised lookup at a drain current per micron on the strong-inversion branch; nan
    outside the table."""
    densities = table.branch["id_per_um"]
    density = np.asarray(density, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        result = np.interp(np.log(density), np.log(densities), table.branch[name])
    return np.where((density >= densities[0]) & (density <= densities[-1]), result, np.nan)


class _Picked:
    """Columns of one device kind, read at the given rows when asked for."""

    def __init__(self, columns, rows):
        self.columns = columns
        self.rows = rows

    def __getitem__(self, name):
        return self.columns[name][self.rows]


def _picked_rows(values, index):
    """Picked values of every kind cut down to some of their rows."""
    return {kind: _Picked(picked.columns, picked.rows[index]) for kind, picked in values.items()}


def _picked(stages, rows):
    """Values of every kind of a stage at the given rows, by temperature."""
    return {temp: {kind: _Picked(columns, rows) for kind, columns in kinds.items()}
            for temp, kinds in stages["values"].items()}


def _kind_values(kind, length, gm_id, current, tables):
    """Values of one device kind at every headroom temperature, sized to gm_id at 27 C."""
    model = KINDS[kind][0]
    gm_id = np.broadcast_to(np.asarray(gm_id, dtype=float), np.shape(current))
    density = _lookup(tables[(model, length, 27)], "id_per_um", gm_id)
    values = {}
    for temp in HEADROOM_TEMPS:
        table = tables[(model, length, temp)]
        columns = {name: _lookup_density(table, name, density) for name in LOOKUP_COLUMNS}
        values[temp] = _electrical(columns, current)
        values[temp]["gamma"] = noise_factor(model, length, values[temp]["gm_id"])
        values[temp]["length"] = np.full(np.shape(current), float(length))
    return values


def _options(kinds):
    """Every combination of lengths and fixed gm/IDs of the given kinds."""
    choices = [[(length, gm_id) for length in KINDS[kind][1]
                for gm_id in (KINDS[kind][2] or (None,))] for kind in kinds]
    return [dict(zip(kinds, combination)) for combination in product(*choices)]


def _join(parts):
    """One stage record from several, row after row."""
    joined = {"grid": {name: np.concatenate([part["grid"][name] for part in parts])
                       for name in parts[0]["grid"]},
              "values": {}}
    for temp in HEADROOM_TEMPS:
        joined["values"][temp] = {
            kind: {name: np.concatenate([part["values"][temp][kind][name] for part in parts])
                   for name in parts[0]["values"][temp][kind]}
            for kind in parts[0]["values"][temp]}
    return joined


def _select(record, keep):
    """A stage record cut down to the rows where keep is true."""
    return {"grid": {name: value[keep] for name, value in record["grid"].items()},
            "values": {temp: {kind: {name: value[keep] for name, value in columns.items()}
                              for kind, columns in kinds.items()}
                       for temp, kinds in record["values"].items()}}


def noise_floor(values, cc, temp=NOISE_TEMP):
    """In-band hold noise power of a one-pole loop: the pair, the cascode sinks and the PMOS
    loads, 2kT (gamma gm summed)/(gm1 beta Cc), plus the sampled term."""
    pair = values["input_pair"]
    sampling, parasitic = SAMPLING_CAP, SUMMING_EXTRA + pair["cgg"]
    beta = sampling / (sampling + parasitic)
    channels = sum(values[kind]["gamma"] * values[kind]["gm"]
                   for kind in ("input_pair", "cascode_sink", "pmos_load") if kind in values)
    amplifier = thermal_density(temp) / 2.0 * channels / (pair["gm"] * beta * cc)
    return amplifier + sampled_noise(sampling, parasitic, temp)


def _first_stages(tables):
    """First stages of the grid that keep the tail's headroom, the first stage's slewing, the
    power with the least second stage, and the noise floor."""
    grids = np.meshgrid(COMPENSATION_CAPS, COMPENSATION_SPLITS, UNITY_FREQUENCIES, PAIR_GM_IDS,
                        CASCODE_GM_IDS, SINK_SHARES, indexing="ij")
    cc, split, unity, pair_gm_id, cascode_gm_id, share = (grid.ravel() for grid in grids)

    # Set the pair's current from gm1 = 2 pi f Cc and the sink's as a share of it
    pair_current = np.maximum(
        1.0, np.round(2 * math.pi * unity * cc / pair_gm_id / CURRENT_GRID)) * CURRENT_GRID
    sink_current = np.round(share * pair_current / CURRENT_GRID) * CURRENT_GRID
    branch = pair_current + sink_current
    currents = {"input_pair": pair_current, "nmos_cascode": branch, "cascode_sink": sink_current,
                "pmos_cascode": branch, "pmos_load": branch}
    gm_ids = {"input_pair": pair_gm_id, "nmos_cascode": cascode_gm_id}
    kinds = [kind for kind in FIRST_KINDS if kind != "tail"]

    parts = []
    for choice in _options(kinds):
        values = {temp: {} for temp in HEADROOM_TEMPS}
        for kind, (length, fixed) in choice.items():
            kind_values = _kind_values(kind, length, gm_ids.get(kind, fixed), currents[kind],
                                       tables)
            for temp in HEADROOM_TEMPS:
                values[temp][kind] = kind_values[temp]

        # Take the first tail option that keeps the tail's headroom at every temperature
        placed = np.zeros(len(cc), dtype=bool)
        for option in _options(["tail"]):
            tail = _kind_values("tail", *option["tail"], 2 * pair_current, tables)
            fits = ~placed & np.all(
                [INPUT_COMMON_MODE - values[temp]["input_pair"]["vgs"] - tail[temp]["vdsat"]
                 - HEADROOM >= 0 for temp in HEADROOM_TEMPS], axis=0)
            for temp in HEADROOM_TEMPS:
                earlier = values[temp].get("tail", tail[temp])
                values[temp]["tail"] = {name: np.where(fits, tail[temp][name], earlier[name])
                                        for name in tail[temp]}
            placed |= fits

        # Keep the first stages that can still meet slewing, power and noise
        keep = placed.copy()
        keep &= 2 * pair_current >= cc * OUTPUT_SWING / TARGET_SETTLE
        least = 2 * (branch + SECOND_CURRENTS.min()) + OTHER_CURRENT
        keep &= VDD_NOMINAL * least <= MAX_POWER
        with np.errstate(invalid="ignore"):
            keep &= noise_floor(values[NOISE_TEMP], cc) <= NOISE_PLAN ** 2
        for temp in HEADROOM_TEMPS:
            for columns in values[temp].values():
                keep &= np.isfinite(columns["gm"] + columns["vdsat"] + columns["cgg"])
        parts.append(_select({"grid": {"cc": cc, "split": split}, "values": values}, keep))
    return _join(parts)


def _second_stages(tables):
    """Second stages of the grid, with their load capacitors, that keep the output swing."""
    grids = np.meshgrid(SECOND_CURRENTS, SECOND_GM_IDS, OUTPUT_LOAD_CAPS, indexing="ij")
    current, gm_id, load_cap = (grid.ravel() for grid in grids)
    parts = []
    for choice in _options(SECOND_KINDS):
        values = {temp: {} for temp in HEADROOM_TEMPS}
        for kind, (length, fixed) in choice.items():
            kind_values = _kind_values(kind, length, gm_id if fixed is None else fixed, current,
                                       tables)
            for temp in HEADROOM_TEMPS:
                values[temp][kind] = kind_values[temp]

        # Keep the output swing at every temperature
        keep = np.ones(len(current), dtype=bool)
        for temp in HEADROOM_TEMPS:
            driver, sink = values[temp]["second_stage"], values[temp]["second_stage_load"]
            with np.errstate(invalid="ignore"):
                keep &= (VDD_LOW - OUTPUT_COMMON_MODE - OUTPUT_SWING - driver["vdsat"]
                         - HEADROOM >= 0)
                keep &= OUTPUT_COMMON_MODE - OUTPUT_SWING - sink["vdsat"] - HEADROOM >= 0
            for columns in values[temp].values():
                keep &= np.isfinite(columns["gm"] + columns["vgs"] + columns["cgg"])
        parts.append(_select({"grid": {"load_cap": load_cap}, "values": values}, keep))
    return _join(parts)


def _combined(first, second, first_rows, second_rows):
    """Values of whole OTAs, each joining a first and a second stage, by temperature."""
    first_values, second_values = _picked(first, first_rows), _picked(second, second_rows)
    return {temp: {**first_values[temp], **second_values[temp]} for temp in HEADROOM_TEMPS}


def _capacitors(first, second, first_rows, second_rows):
    """Capacitors of whole OTAs: Cc and its split from the first stage, the load from the
    second."""
    return Capacitors(cc=first["grid"]["cc"][first_rows], split=first["grid"]["split"][first_rows],
                      load=second["grid"]["load_cap"][second_rows])


def _pairs(first, second, settling, target, log):
    """Every pairing of a first and a second stage that meets power, headroom, gain and
    slewing, and whose three-node loop settles in time on a robust point of the map."""
    count = len(second["grid"]["load_cap"])
    first_current = first["values"][27]["input_pair"]["current"]
    first_branch = first_current + first["values"][27]["cascode_sink"]["current"]
    second_current = second["values"][27]["second_stage"]["current"]
    found = {"first": [], "second": [], "current": [], "settle": []}
    for start in range(0, len(first_branch), CROSS_CHUNK):
        chunk = np.arange(start, min(start + CROSS_CHUNK, len(first_branch)))
        first_rows = np.repeat(chunk, count)
        second_rows = np.tile(np.arange(count), len(chunk))

        # Drop pairs over the power budget
        current = first_branch[first_rows] + second_current[second_rows]
        keep = VDD_NOMINAL * (2 * current + OTHER_CURRENT) <= MAX_POWER
        first_rows, second_rows, current = first_rows[keep], second_rows[keep], current[keep]

        # Drop pairs that miss headroom at any temperature or gain
        values = _combined(first, second, first_rows, second_rows)
        keep = np.ones(len(current), dtype=bool)
        for temp in HEADROOM_TEMPS:
            for margin in headroom(values[temp]).values():
                keep &= margin >= 0
        keep &= gain_db(values[27]) >= MIN_GAIN_DB
        keep &= gain_db(values[125]) >= MIN_GAIN_HOT_DB
        first_rows, second_rows, current = first_rows[keep], second_rows[keep], current[keep]

        # Place the three-node loop on the settling map, with the slewing in the same budget
        values = _combined(first, second, first_rows, second_rows)[27]
        loop = hold_loop(_ota(values), _capacitors(first, second, first_rows, second_rows))
        slew = np.maximum(loop.cc * OUTPUT_SWING / (2 * first_current[first_rows]),
                          (loop.cl + loop.cc) * OUTPUT_SWING / second_current[second_rows])
        keep = np.isfinite(loop.c1 + loop.c2 + loop.cl) & (slew < target)
        index = np.nonzero(keep)[0]
        if not index.size:
            continue
        denominators = np.stack(np.broadcast_arrays(*_subset(loop, index).denominator()), axis=1)
        alpha, zeta, omega_n = _standard_forms(denominators)
        omega_ts, robust = settling.lookup(alpha, zeta)
        settle = omega_ts / omega_n
        good = robust & (settle + slew[index] <= target)
        found["first"].append(first_rows[index][good])
        found["second"].append(second_rows[index][good])
        found["current"].append(current[index][good])
        found["settle"].append(settle[good])
    found = {name: np.concatenate(parts) if parts else np.zeros(0, dtype=int if name in
                                                                  ("first", "second") else float)
             for name, parts in found.items()}
    log(f"sizing: {len(first_branch)} first stages and {count} second stages, "
        f"{len(found['current'])} pairs meet power, headroom, gain and slewing and settle on "
        f"the map at 27 C")
    return found


def _devices_at(values, row):
    """Device sizes of one sized point, widths rounded to the layout grid; kinds that carry
    no current are left out."""
    devices = {}
    for kind, (model, _, _) in KINDS.items():
        current = float(values[kind]["current"][row])
        if current <= 0:
            continue
        width = max(MIN_WIDTH, round(float(values[kind]["w"][row]) / WIDTH_GRID) * WIDTH_GRID)
        devices[kind] = Device(model, round(width, 2), float(values[kind]["length"][row]),
                               current)
    return devices


def _subset(record, index):
    """Dataclass with every array field cut down to the given points."""
    return replace(record, **{name: np.asarray(value)[index]
                              for name, value in vars(record).items() if np.ndim(value)})


def candidate_from_devices(devices, capacitors=Capacitors(), folder=TABLE_FOLDER,
                           preference=0.0):
    """Candidate with its nominal loop and both capacitor-corner loops at 27 C."""
    ota, _ = small_signal(devices, 27, folder)
    loop = hold_loop(ota, capacitors)
    corners = tuple(hold_loop(ota, capacitors, scale)
                    for scale in (1 - CAP_SPREAD, 1 + CAP_SPREAD))
    return Candidate(supply_current(devices), loop, corners, preference,
                     tuple(sorted(devices.items())), capacitors)


def _screen_networks(first, second, pairs, order):
    """Noise and margins of the full hold network for the given pairs, in one batch; the
    margins are worked out only where the noise meets the plan, since that is the rarer pass."""
    first_rows, second_rows = pairs["first"][order], pairs["second"][order]
    values = _combined(first, second, first_rows, second_rows)
    capacitors = _capacitors(first, second, first_rows, second_rows)
    network = hold_network(values[NOISE_TEMP], NOISE_TEMP, capacitors)
    keep = noise_estimate(network, values[NOISE_TEMP], NOISE_TEMP)["total"] <= NOISE_PLAN
    for temp in LOOP_TEMPS:
        index = np.nonzero(keep)[0]
        if not index.size:
            break
        network = hold_network(_picked_rows(values[temp], index), temp,
                               _subset(capacitors, index))
        phase_margin, gain_margin, _ = network_margins(network)
        keep[index] = (phase_margin >= MIN_PHASE_MARGIN) & (gain_margin >= MIN_GAIN_MARGIN)
    return keep, values[27], capacitors


def design(target=TARGET_SETTLE, log=None, shortlist=10):
    """Search the candidate set and return the chosen devices, their capacitors, their
    evaluation and their worst overshoot."""
    log = log or _progress
    settling = SettlingMap(log)
    models = {(model, length, temp) for model, lengths, _ in KINDS.values()
              for length in lengths for temp in HEADROOM_TEMPS}
    tables = {key: Table(*key) for key in sorted(models)}

    # Pair the first and second stages that pass the quick checks
    with np.errstate(all="ignore"):
        first, second = _first_stages(tables), _second_stages(tables)
        pairs = _pairs(first, second, settling, target, log)
    order = np.lexsort((np.arange(len(pairs["current"])), pairs["settle"], pairs["current"]))

    # Screen the cheapest pairs with the full network, then check the passing ones one by one
    candidates = []
    screened = passed = 0
    for start in range(0, min(len(order), SCREEN_LIMIT), SCREEN_CHUNK):
        chunk = order[start:start + SCREEN_CHUNK]
        with np.errstate(all="ignore"):
            keep, values, capacitors = _screen_networks(first, second, pairs, chunk)
        screened += len(chunk)
        index = np.nonzero(keep)[0]
        passed += len(index)
        if index.size:
            ota, passing = _ota(_picked_rows(values, index)), _subset(capacitors, index)
            loop = hold_loop(ota, passing)
            corners = [hold_loop(ota, passing, scale)
                       for scale in (1 - CAP_SPREAD, 1 + CAP_SPREAD)]
            worst = _screen(loop, corners)
            for position in index[worst <= OVERSHOOT_SHARE * BAND]:
                devices = _devices_at(values, position)
                picked = replace(capacitors, **{
                    name: float(value[position] if np.ndim(value) else value)
                    for name, value in vars(capacitors).items()})
                try:
                    result = evaluate(devices, picked)
                except ValueError:
                    continue
                if meets_targets(devices, result):
                    candidates.append(candidate_from_devices(
                        devices, picked, preference=float(pairs["settle"][chunk[position]])))
        if len(candidates) >= shortlist:
            break
        if start % (16 * SCREEN_CHUNK) == 0:
            log(f"sizing: {screened} pairs screened up to {1e6 * 2 * pairs['current'][chunk[-1]]:.0f}"
                f" uA, {len(candidates)} candidates so far")
    log(f"sizing: {screened} cheapest pairs screened with the full network, {passed} meet the "
        f"margins and the noise plan, {len(candidates)} candidates shortlisted")

    def report(candidate, accepted, settle, peak):
        alpha_value, zeta_value, omega_value = candidate.loop.standard_form()
        log(f"sizing: {1e6 * candidate.current:.1f} uA, alpha {alpha_value:.2f}, "
            f"zeta {zeta_value:.3f}, omega_n {omega_value:.3e}, settle {1e9 * settle:.2f} ns, "
            f"worst overshoot {peak / BAND:.2f} of the band: "
            f"{'chosen' if accepted else 'rejected'}")

    chosen = choose(candidates, target, report=report)
    devices = dict(chosen.details)
    return (devices, chosen.capacitors, evaluate(devices, chosen.capacitors),
            worst_overshoot(chosen))
