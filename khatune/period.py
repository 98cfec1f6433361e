"""Period model of the ring at one corner: T = T0 + k·ΣC_wire + the switched period of each tier's bits.

ΣC_wire is the wiring on the three stage nodes, summed. The tiers are the two MIM bits, the six mid bits and the fine
array, whose switched period is that of all 255 codes and is taken as linear in the code. Each tier's switched
period moves with the wiring by its own slope, so a code's k is k plus the slopes of the tiers that it switches in.
"""

import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss", "ff")
SOURCES = ("schematic", "extracted")
TIERS = ("mim0", "mim1", "mid0", "mid1", "mid2", "mid3", "mid4", "mid5", "fine")
FINE_CODES = 255
FASTEST = (0, 0, 127)
SLOWEST = (3, 63, 127)

# targets at vmid on each corner's own extraction
FASTEST_SS_HZ = 1.26e9
SLOWEST_FF_HZ = 0.86e9
# the band search's count and the allowance beside it, as shares of the frequency
SEARCH_COUNT = 0.002
SEARCH_ALLOWANCE = 0.001
RESIDUAL_SHARE_OF_REACH = 0.7
MID_EVENNESS = 0.2
VCTRL_REACH_V = 0.45


class ModelError(ValueError):
    pass


def terms(mim, mid, fine):
    """The tiers switched in by a code: 1 or 0 for each MIM and mid bit, and the fine array's share."""
    return np.array([(mim >> 0) & 1, (mim >> 1) & 1] + [(mid >> bit) & 1 for bit in range(6)] + [fine / FINE_CODES],
                    dtype=float)


@dataclasses.dataclass
class Fit:
    corner: str
    source: str
    t0_ps: float
    k_ps_per_ff: float
    tiers_ps: dict
    slopes_ps_per_ff: dict
    rms_ps: float
    worst_ps: float
    points: int

    def tier_ps(self, tier, wire_ff):
        return self.tiers_ps[tier] + self.slopes_ps_per_ff[tier] * wire_ff

    def period_ps(self, mim, mid, fine, wire_ff):
        switched = float(np.dot(terms(mim, mid, fine), [self.tier_ps(tier, wire_ff) for tier in TIERS]))
        return self.t0_ps + self.k_ps_per_ff * wire_ff + switched

    def ratio(self, wire_ff):
        """The fastest code's frequency over the slowest's, fine at mid."""
        return self.period_ps(*SLOWEST, wire_ff) / self.period_ps(*FASTEST, wire_ff)

    def mid_steps_ps(self, wire_ff=0.0):
        """The period step into each mid code from the one below it."""
        totals = [sum(self.tier_ps(f"mid{bit}", wire_ff) for bit in range(6) if (mid >> bit) & 1) for mid in range(64)]
        return np.diff(totals)

    def mid_spread(self, wire_ff=0.0):
        """The largest distance of a mid step from the mean step, as a share of the mean."""
        steps = self.mid_steps_ps(wire_ff)
        return float(np.max(np.abs(steps / np.mean(steps) - 1)))


RECORD_KEYS = {"corner": str, "source": str, "mim": int, "mid": int, "fine": int, "wire_ff": float, "period_ps": float}


def checked(record, where):
    """One period record, every field present, typed and in range."""
    if not isinstance(record, dict):
        raise ModelError(f"{where}: a record must be a table, not {record!r}")
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise ModelError(f"{where}: no {', '.join(missing)}")
    for key, kind in RECORD_KEYS.items():
        value = record[key]
        if kind is str and not isinstance(value, str):
            raise ModelError(f"{where}: {key} = {value!r} is not a name")
        if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
            raise ModelError(f"{where}: {key} = {value!r} is not a whole number")
        if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)):
            raise ModelError(f"{where}: {key} = {value!r} is not a finite number")
    if record["corner"] not in CORNERS:
        raise ModelError(f"{where}: unknown corner {record['corner']}")
    if record["source"] not in SOURCES:
        raise ModelError(f"{where}: unknown source {record['source']}")
    if not (0 <= record["mim"] < 4 and 0 <= record["mid"] < 64 and 0 <= record["fine"] <= FINE_CODES):
        raise ModelError(f"{where}: code ({record['mim']}, {record['mid']}, {record['fine']}) out of range")
    if record["wire_ff"] < 0 or not record["period_ps"] > 0:
        raise ModelError(f"{where}: wire {record['wire_ff']} fF or period {record['period_ps']} ps out of range")
    return record


def read(paths):
    """Every record of one or more period runs (the 'records' of each periods.json)."""
    records = []
    for path in paths:
        try:
            table = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"{path}: {error}") from None
        if not isinstance(table, dict) or not isinstance(table.get("records"), list) or not table["records"]:
            raise ModelError(f"{path}: no records")
        records += [checked(record, f"{path} record {index}") for index, record in enumerate(table["records"])]
    return records


def chosen_records(records, corner, source):
    chosen = [checked(record, "record") for record in records
              if record["corner"] == corner and record["source"] == source]
    if not chosen:
        raise ModelError(f"no {source} periods at {corner}")
    codes = np.array([terms(record["mim"], record["mid"], record["fine"]) for record in chosen])
    wires = np.array([record["wire_ff"] for record in chosen])
    periods = np.array([record["period_ps"] for record in chosen])
    return chosen, codes, wires, periods


def solve(rows, targets, what):
    if np.linalg.matrix_rank(rows) < rows.shape[1] or len(targets) <= rows.shape[1]:
        raise ModelError(f"{what} do not switch every tier on its own")
    solution, *_ = np.linalg.lstsq(rows, targets, rcond=None)
    residual = targets - rows @ solution
    return solution, float(np.sqrt(np.mean(residual ** 2))), float(np.max(np.abs(residual)))


def fit(records, corner, source):
    """Least squares of T0, k, each tier's switched period and each tier's slope with the wiring, over one corner's
    records from one source, which must hold two wire loads at least."""
    chosen, codes, wires, periods = chosen_records(records, corner, source)
    if len(set(wires)) < 2:
        raise ModelError(f"{source} periods at {corner} hold one wire load only, so k is not fixed")
    rows = np.column_stack([np.ones(len(chosen)), wires, codes, codes * wires[:, None]])
    solution, rms, worst = solve(rows, periods, f"{source} periods at {corner}")
    count = len(TIERS)
    return Fit(corner, source, float(solution[0]), float(solution[1]),
               dict(zip(TIERS, map(float, solution[2:2 + count]))), dict(zip(TIERS, map(float, solution[2 + count:]))),
               rms, worst, len(chosen))


def local(records, corner, source):
    """T0 and the tiers at one wire load, with k and the slopes left at zero: a candidate's periods at its own
    wiring, where T0 holds k·ΣC_wire."""
    chosen, codes, wires, periods = chosen_records(records, corner, source)
    if len(set(wires)) != 1:
        raise ModelError(f"{source} periods at {corner} hold {len(set(wires))} wire loads, not one")
    rows = np.column_stack([np.ones(len(chosen)), codes])
    solution, rms, worst = solve(rows, periods, f"{source} periods at {corner}")
    return Fit(corner, source, float(solution[0]), 0.0, dict(zip(TIERS, map(float, solution[1:]))),
               dict.fromkeys(TIERS, 0.0), rms, worst, len(chosen))


def scaled(found, stage=1.0, mid=1.0, mim=1.0, fine=1.0, fixed_share=1.0):
    """A fit moved to other sizes: a stage stage times stronger divides k and every tier by stage, and each bank's
    switched period follows its unit capacitance. fixed_share is the part of T0 that does not grow with the stage's
    own load, which a stronger stage also divides."""
    tiers, slopes = dict(found.tiers_ps), dict(found.slopes_ps_per_ff)
    for tier in tiers:
        factor = mim if tier.startswith("mim") else mid if tier.startswith("mid") else fine
        tiers[tier] *= factor / stage
        slopes[tier] *= factor / stage ** 2
    t0 = found.t0_ps * (1 - fixed_share + fixed_share / stage)
    return dataclasses.replace(found, t0_ps=t0, k_ps_per_ff=found.k_ps_per_ff / stage, tiers_ps=tiers,
                               slopes_ps_per_ff=slopes)


def fit_corners(records, source):
    """One fit at each corner; a corner without periods fails."""
    return {corner: fit(records, corner, source) for corner in CORNERS}


def slope(records, corner, source, code):
    """k of one code alone, from its periods at every wire load."""
    chosen = [record for record in records if record["corner"] == corner and record["source"] == source
              and (record["mim"], record["mid"], record["fine"]) == tuple(code)]
    if len({record["wire_ff"] for record in chosen}) < 2:
        raise ModelError(f"code {code} at {corner} has fewer than two wire loads")
    wires = np.array([record["wire_ff"] for record in chosen])
    periods = np.array([record["period_ps"] for record in chosen])
    return float(np.polyfit(wires, periods, 1)[0])


def largest_mid_share(reach):
    """The largest mid step, as a share of the period, that keeps the search's residual (half a step, one count and
    the allowance) within 0.7 of the control voltage's reach, itself a share."""
    return 2 * (RESIDUAL_SHARE_OF_REACH * reach - SEARCH_COUNT - SEARCH_ALLOWANCE)


def largest_ratio(reach, evenness=0.0):
    """The widest slowest-to-fastest ratio of four MIM bands over 63 mid steps: the largest step sits on the fastest
    code, the mean step is at most 1/(1 + evenness) of it, and each MIM step is at most half the mid bank's range
    plus the reach at the fastest band (a lower bound on the reach in period at the slower ones)."""
    step = largest_mid_share(reach) / (1 + evenness)
    if step <= 0:
        return 1.0
    bank = 63 * step
    return 1 + bank + 3 * (bank / 2 + reach)


def needed_ratio(fastest_ss_hz, fastest_ff_hz):
    """The ratio that the fastest code must run over the slowest at ff, for 1.26 GHz at ss and 0.86 GHz at ff, when
    every code moves from ss to ff as the fastest does."""
    return fastest_ff_hz / fastest_ss_hz * FASTEST_SS_HZ / SLOWEST_FF_HZ


def tier_sizes(text):
    """The sizes that resized() changes, as the schematic holds them now."""
    def value(pattern):
        found = re.search(pattern, text, re.M)
        if not found:
            raise ModelError(f"the ring's netlist has no match for {pattern}")
        return float(found[1])
    return {"stage": 1.0,
            "mid_length": value(r"^xcap bottom stage bottom vss \S+ w=\S+ l=(\S+) .*inverts above vt"),
            "mim_side": value(r"^xcap stage bottom sky130_fd_pr__cap_mim_m3_1 w=(\S+)"),
            "fine_length": value(r"^xcap bottom stage bottom vss \S+ w=\S+ l=(\S+) .*125 codes")}


def resized(text, sizes):
    """The ring's netlist with a candidate's sizes: stage (the inverters and starve devices scaled together),
    mid_length and fine_length (the mos capacitors' length, µm), mim_side (µm), mid_lengths (one length for each
    mid bit, bit 0 first) and degeneration_length (µm of the control pair's resistor, which sets the control gain)."""
    known = {"stage", "mid_length", "mim_side", "fine_length", "mid_lengths", "degeneration_length"}
    if set(sizes) - known:
        raise ModelError(f"unknown sizes {sorted(set(sizes) - known)}")
    out = text

    def sub(pattern, replace, count=1):
        nonlocal out
        out, found = re.subn(pattern, replace, out, flags=re.M)
        if found != count:
            raise ModelError(f"{found} matches of {pattern}, {count} expected")

    if "stage" in sizes:
        scale = float(sizes["stage"])

        def device(match, key):
            return f"{match[1]}{key}={float(match[2]) * scale:.6g}"
        sub(r"^(xpstarve .* m=)(\d+)", lambda match: f"{match[1]}{round(int(match[2]) * scale)}")
        sub(r"^(xnstarve .* m=)(\d+)", lambda match: f"{match[1]}{round(int(match[2]) * scale)}")
        for name in ("xpinv", "xninv"):
            sub(rf"^({name} .* )w=(\S+)", lambda match: f"{match[1]}w={float(match[2]) * scale:.6g}")
    if "mid_length" in sizes:
        sub(r"^(xcap bottom stage bottom vss \S+ w=\S+ )l=\S+( .*inverts above vt)",
            lambda match: f"{match[1]}l={float(sizes['mid_length']):.6g}{match[2]}")
    if "fine_length" in sizes:
        sub(r"^(xcap bottom stage bottom vss \S+ w=\S+ )l=\S+( .*125 codes)",
            lambda match: f"{match[1]}l={float(sizes['fine_length']):.6g}{match[2]}")
    if "mim_side" in sizes:
        side = float(sizes["mim_side"])
        sub(r"^(xcap stage bottom sky130_fd_pr__cap_mim_m3_1 )w=\S+ l=\S+", lambda match: f"{match[1]}w={side:.6g} l={side:.6g}")
    if "degeneration_length" in sizes:
        sub(r"^(xrdegen vfol vrefs vss sky130_fd_pr__res_high_po w=\S+ )l=\S+",
            lambda match: f"{match[1]}l={float(sizes['degeneration_length']):.6g}")
    if "mid_lengths" in sizes:
        lengths = [float(value) for value in sizes["mid_lengths"]]
        if len(lengths) != 6:
            raise ModelError("mid_lengths needs one length for each of the six mid bits")
        sub(r"^(\.subckt ring_mid_unit vdd vss stage line n=1)$", r"\1 lcap=2")
        sub(r"^(xcap bottom stage bottom vss \S+ w=\S+ )l=\S+( .*inverts above vt)", r"\1l={lcap}\2")
        for bit, length in enumerate(lengths):
            sub(rf"^(xmid{bit}s\db? .*ring_mid_unit n=\d+)$", rf"\1 lcap={length:.6g}", count=3 if bit == 0 else 6)
    return out


def runs(paths):
    """The run tables of periods.json files, with their records checked."""
    tables = []
    for path in paths:
        records = read([path])
        table = json.loads(Path(path).read_text())
        tables.append(dict(table, records=records, path=str(path)))
    return tables


def summary(paths):
    """The fit of every corner and source present, with each code's k and the ratio at the corner's own wiring."""
    tables = runs(paths)
    records = [record for table in tables for record in table["records"]]
    lines = []
    for source in SOURCES:
        for corner in CORNERS:
            if not any(record["corner"] == corner and record["source"] == source for record in records):
                continue
            found = fit(records, corner, source)
            wiring = [table.get("stage_wiring_ff") for table in tables
                      if table.get("corner") == corner and table.get("source") == source and table.get("stage_wiring_ff")]
            own = sum(wiring[0].values()) if wiring else 0.0
            tiers = " ".join(f"{tier} {found.tier_ps(tier, own):.2f}" for tier in TIERS)
            slopes = " ".join(f"{tier} {found.slopes_ps_per_ff[tier]:+.4f}" for tier in TIERS)
            lines.append(f"{source} {corner}: T0 {found.t0_ps:.1f} ps, k {found.k_ps_per_ff:.4f} ps/fF, "
                         f"rms {found.rms_ps:.2f} ps, worst {found.worst_ps:.2f} ps over {found.points} periods")
            lines.append(f"  tiers at {own:.1f} fF (ps): {tiers}")
            lines.append(f"  tier slopes (ps/fF): {slopes}")
            for code in (FASTEST, SLOWEST):
                lines.append(f"  k of {code}: {slope(records, corner, source, code):.4f} ps/fF")
            steps = found.mid_steps_ps(own)
            lines.append(f"  at {own:.1f} fF: fastest {1e3 / found.period_ps(*FASTEST, own):.4f} GHz, slowest "
                         f"{1e3 / found.period_ps(*SLOWEST, own):.4f} GHz, ratio {found.ratio(own):.3f}; mid steps "
                         f"{steps.min():.2f} to {steps.max():.2f} ps, spread {found.mid_spread(own):.3f}")
    return "\n".join(lines)


if __name__ == "__main__":
    import sys
    try:
        print(summary(sys.argv[1:]))
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
