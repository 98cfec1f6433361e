import re
import subprocess
from pathlib import Path

import pytest

from khatune import logic

from tools import tool

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "package"

# the lone regs' status inputs in the testbench's drive order, by the field that shows each
SOURCES = {"locked": 0, "loss": 1, "cal_fail": 2, "busy": 3, "hi": 4, "lo": 5, "limit": 6, "retried": 7, "mim": 8,
           "mid": 9, "wide_count": 10, "state": 11, "word": 12}
TOP, ALONE = 0, 1

TRANSFER = re.compile(r"^(read|write) (\d) ([0-9a-f]{2}) ([0-9a-f]{8}) pslverr ([01x]) pready ([01x])$", re.M)
STARTUP_LINE = re.compile(r"^cycle (\d+) (?:state (\d+) step (\d+) locked (\d)|write)", re.M)



def simulate(bench, top, tmp_path, *plusargs):
    image = tmp_path / f"{top}.vvp"
    if not image.exists():
        done = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image),
                               str(BENCHES / bench), *map(str, RTL)], capture_output=True, text=True, timeout=120)
        assert done.returncode == 0 and not (done.stdout + done.stderr).strip(), done.stdout + done.stderr
    done = subprocess.run([tool("vvp"), "-n", str(image), *plusargs], capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    assert done.returncode == 0 and "error" not in text, text
    return text


def width(field):
    high, low = field["bits"]
    return high - low + 1


def place(field, value):
    return (value << field["bits"][1]) & logic.field_mask(field)


def trial_values(register, field):
    """Values for a writable field that the register accepts, its legal ends where it has them."""
    top = (1 << width(field)) - 1
    if "legal" in field:
        return list(field["legal"])
    values = {top, 0x5555 & top, 0}
    if "legal" not in register:
        return sorted(values)
    low, high = register["legal"]
    mask = logic.field_mask(field)
    values |= {(bound & mask) >> field["bits"][1] for bound in (low, high)}
    other = register["reset"] & ~mask
    return sorted(value for value in values if low <= other | place(field, value) <= high)


class Script:
    """Commands for tb_registers and the transfers they must give, in order."""

    def __init__(self):
        self.lines = []
        self.expected = []

    def reset(self):
        self.lines.append("0 0 0 0")

    def read(self, unit, offset, value, error=0, what=""):
        self.lines.append(f"1 {unit} {offset:x} 0")
        self.expected.append(("read", unit, offset, value, error, what))

    def write(self, unit, offset, value, error=0, what=""):
        self.lines.append(f"2 {unit} {offset:x} {value:x}")
        self.expected.append(("write", unit, offset, value, error, what))

    def drive(self, source, value):
        self.lines.append(f"3 0 {source:x} {value:x}")


def readable(register):
    """The reset value as a read returns it: write-only fields read 0."""
    value = register["reset"]
    for field in register["field"]:
        if field["access"] == "WO":
            value &= ~logic.field_mask(field)
    return value


def register_script(data):
    script = Script()
    script.reset()
    registers = data["register"]

    # reset values through the top
    for register in registers:
        script.read(TOP, register["offset"], readable(register), what=f"{register['name']} after reset")
    for offset in sorted({0x18, 0x02, 0xfc} - {register["offset"] for register in registers}):
        script.read(TOP, offset, 0, 1, what=f"unmapped offset {offset:#04x}")

    # every writable field through the top, each register put back to its reset after each trial
    for register in registers:
        offset, reset = register["offset"], register["reset"]
        for field in register["field"]:
            mask = logic.field_mask(field)
            name = f"{register['name']}.{field['name']}"
            if field["access"] == "RW":
                for value in trial_values(register, field):
                    written = (reset & ~mask) | place(field, value)
                    script.write(TOP, offset, written, what=f"{name} = {value:#x}")
                    script.read(TOP, offset, (readable(register) & ~mask) | place(field, value),
                                what=f"{name} read back after writing {value:#x}")
                    script.write(TOP, offset, reset, what=f"{register['name']} back to its reset")
            elif field["access"] == "WO":
                script.write(TOP, offset, reset | mask, what=f"{name} = 1")
                script.read(TOP, offset, readable(register), what=f"{name} reads 0")
                script.write(TOP, offset, reset, what=f"{register['name']} back to its reset")
            elif field["access"] in ("RO", "W1C"):
                script.write(TOP, offset, reset | mask, what=f"{name} written with ones")
                script.read(TOP, offset, readable(register), what=f"{name} unmoved by a write")
            else:
                pytest.fail(f"{name} has access {field['access']}")

            # refused writes keep the old value
            if "legal" in field:
                low, high = field["legal"]
                for value in (low - 1, high + 1):
                    if 0 <= value < 1 << width(field):
                        script.write(TOP, offset, (reset & ~mask) | place(field, value), 1,
                                     what=f"{name} = {value} refused")
                        script.read(TOP, offset, readable(register), what=f"{register['name']} kept after {name} "
                                    f"= {value}")

        if "legal" in register:
            low, high = register["legal"]
            above = 1 << max(field["bits"][0] for field in register["field"]) + 1
            for value in (low - 1, high + 1, low | above, low | 1 << 31):
                script.write(TOP, offset, value, 1, what=f"{register['name']} = {value:#010x} refused")
                script.read(TOP, offset, readable(register), what=f"{register['name']} kept after {value:#010x}")
            for value in (low, high):
                script.write(TOP, offset, value, what=f"{register['name']} = {value:#010x} accepted")
                script.read(TOP, offset, value, what=f"{register['name']} read back as {value:#010x}")
            script.write(TOP, offset, reset, what=f"{register['name']} back to its reset")

    # read-only and write-1-to-clear fields on the lone regs, each driven from its own input
    for register in registers:
        offset = register["offset"]
        others = sum(place(field, field["reset"]) for field in register["field"] if field["access"] == "RW")
        for field in register["field"]:
            if field["access"] not in ("RO", "W1C"):
                continue
            name = f"{register['name']}.{field['name']}"
            if field["name"] not in SOURCES:
                pytest.fail(f"no testbench input drives {name}")
            source = SOURCES[field["name"]]
            top = (1 << width(field)) - 1
            if field["access"] == "RO":
                for value in sorted({top, 0x5555 & top, 0xaaaa & top}):
                    script.drive(source, value)
                    script.read(ALONE, offset, others | place(field, value), what=f"{name} shows {value:#x}")
                script.drive(source, 0)
            else:
                script.drive(source, 1)
                script.drive(source, 0)
                script.read(ALONE, offset, others | place(field, 1), what=f"{name} held after its input fell")
                script.write(ALONE, offset, 0, what=f"{name} written with 0")
                script.read(ALONE, offset, others | place(field, 1), what=f"{name} kept by a 0")
                script.write(ALONE, offset, place(field, 1), what=f"{name} written with 1")
                script.read(ALONE, offset, others, what=f"{name} cleared by a 1")
    return script


def test_register_data_agrees_with_itself():
    data = logic.registers()
    assert data["width"] == 32 and data["register"]
    offsets = [register["offset"] for register in data["register"]]
    assert len(set(offsets)) == len(offsets)
    for register in data["register"]:
        used = 0
        reset = 0
        for field in register["field"]:
            high, low = field["bits"]
            assert 0 <= low <= high < data["width"], field
            assert not used & logic.field_mask(field), f"{register['name']}.{field['name']} overlaps"
            used |= logic.field_mask(field)
            assert 0 <= field["reset"] < 1 << width(field), field
            assert field["meaning"], field
            reset |= place(field, field["reset"])
        assert reset == register["reset"], f"{register['name']}: fields give {reset:#010x}"


def test_registers_against_rtl(tmp_path):
    script = register_script(logic.registers())
    commands = tmp_path / "commands.txt"
    commands.write_text("\n".join(script.lines) + "\n")
    text = simulate("tb_registers.sv", "tb_registers", tmp_path, f"+commands={commands}")
    assert text.count("done") == 1, text
    found = TRANSFER.findall(text)
    assert len(found) == len(script.expected), f"{len(found)} transfers for {len(script.expected)} commands"
    misses = []
    for (kind, unit, offset, value, error, what), (read_kind, read_unit, address, data, slverr, ready) in zip(
            script.expected, found):
        assert (kind, unit, offset) == (read_kind, int(read_unit), int(address, 16))
        if ready != "1" or slverr != str(error) or (kind == "read" and int(data, 16) != value):
            misses.append(f"{what}: {kind} {offset:#04x} gave {data} pslverr {slverr}, expected {value:#010x} "
                          f"pslverr {error}")
    assert not misses, "\n".join(misses)


def test_startup_data_agrees_with_itself():
    data = logic.startup()
    for step in data["step"]:
        assert step["time_us"] == pytest.approx(step["cycles"] / data["reference_hz"] * 1e6, abs=1e-9), step
        if "counts" in step:
            assert step["counts"] * step["cycles_each"] == step["cycles"], step
        if "cycles_slow" in step:
            assert step["time_slow_us"] == pytest.approx(step["cycles_slow"] / data["reference_hz"] * 1e6), step
    cal = next(register for register in logic.registers()["register"] if register["name"] == "cal")
    window = next(field for field in cal["field"] if field["name"] == "window_log2")
    assert data["window_log2"] == window["reset"]
    assert data["reference_hz"] == logic.registers()["reference_hz"]


def parameter(module, name):
    text = (ROOT / "rtl" / f"{module}.sv").read_text()
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    assert len(found) == 1, f"{module} declares {name} {len(found)} times"
    return int(found[0])


def test_startup_limits_in_rtl():
    data = logic.startup()
    assert data["acquire_limit"] == parameter("seq", "ACQUIRE_CYCLES")
    assert data["loss_window"] == parameter("lockdet", "WINDOW")
    assert data["loss_count"] == parameter("lockdet", "LOSS_COUNT")
    top = (ROOT / "rtl" / "khatune_logic.sv").read_text()
    assert not re.search(r"\.ACQUIRE_CYCLES|\.WINDOW|\.LOSS_COUNT", top), "the top overrides a limit"


def boundaries(text):
    """Reference edge of each step's start in a tb_startup run, counted as the testbench counts them."""
    rows = []
    write = None
    for cycle, state, step, locked in STARTUP_LINE.findall(text):
        if not state:
            write = int(cycle)
        else:
            rows.append((int(cycle), int(state), int(step), int(locked)))
    assert write is not None and rows, text

    def first(after=0, **wanted):
        for cycle, state, step, locked in rows:
            seen = {"state": state, "step": step, "locked": locked}
            if cycle > after and all(seen[key] == value for key, value in wanted.items()):
                return cycle
        pytest.fail(f"the run never reached {wanted}:\n{text}")

    found = {"write": write, "gate": first(state=1), "wait": first(state=2), "search": first(state=3),
             "mim": first(step=1), "aim": first(step=3), "mid": first(step=5), "nearest": first(step=6)}
    found["done"] = first(found["nearest"], step=0)
    found |= {"close": first(state=4), "settle": first(state=5), "detect": first(state=6), "locked": first(locked=1)}
    return found


@pytest.mark.parametrize("div_half_ns, slow, wide_cycle", [(4.5, False, None), (5.5, True, None), (4.5, False, 450),
                                                          (4.5, False, 399)])
def test_startup_against_rtl(tmp_path, div_half_ns, slow, wide_cycle):
    """A divider faster or slower than every target makes each trial of the mid search fast or slow; a wide
    sample during the acquire checks the detector's latency and restart of its count."""
    plusargs = [f"+div_half_ns={div_half_ns}"] + ([f"+wide_cycle={wide_cycle}"] if wide_cycle is not None else [])
    text = simulate("tb_startup.sv", "tb_startup", tmp_path, *plusargs)
    at = boundaries(text)
    measured = {"enable": at["gate"] - at["write"], "gate": at["wait"] - at["gate"], "wait": at["search"] - at["wait"],
                "search_start": at["mim"] - at["search"], "mim_decision": at["aim"] - at["mim"],
                "reach_check": at["mid"] - at["aim"], "mid_search": at["nearest"] - at["mid"],
                "nearest_check": at["done"] - at["nearest"], "close": at["settle"] - at["done"],
                "settle": at["detect"] - at["settle"], "acquire": at["locked"] - at["detect"]}
    data = logic.startup()
    assert [step["name"] for step in data["step"]] == list(measured)
    listed = {step["name"]: step["cycles_slow"] if slow and "cycles_slow" in step else step["cycles"]
              for step in data["step"]}
    if wide_cycle is None:
        assert listed == measured
    else:
        del measured["acquire"], listed["acquire"]
        assert listed == measured
    assert at["close"] - at["write"] == logic.cycles_to_close(data, slow) - 1

    wide = [0] * 1000
    if wide_cycle is not None:
        wide[wide_cycle] = 1
    found = logic.acquire(data, wide, slow)
    assert found.outcome == "locked"
    assert found.cycle == at["locked"] - at["write"]
