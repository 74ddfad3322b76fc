import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/decoder.sp"
FIRST_CHANGE = 5.5  # ns, 0.5 ns after the second rising edge of CLK
PERIOD = 5.0  # ns
MSBS = ["D2", "D3", "D4", "D5", "D6", "D7"]
LINES = [f"ROW{k}" for k in range(1, 8)] + [f"COLUMN{k}" for k in range(1, 8)]
UNITS = {"n": 1.0, "p": 1e-3}


# READING THE BENCH

def statements(text):
    """Element lines of a deck with their continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError("continuation line without a statement")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def nanoseconds(word):
    match = re.fullmatch(r"([0-9.]+)([np]?)", word)
    if not match:
        raise ValueError(f"unreadable time {word!r}")
    number, unit = match.groups()
    if unit:
        return float(number) * UNITS[unit]
    return float(number) * 1e9


def logic(word):
    if word == "0":
        return 0
    if word == "{vdd}":
        return 1
    raise ValueError(f"level {word!r} is neither 0 nor {{vdd}}")


def waveform(statement):
    """A source's level as a function of time in ns, for pwl and pulse sources between 0 and {vdd}."""
    match = re.fullmatch(r"v\w+ \w+ 0 (pwl|pulse)\((.*)\)", statement, re.IGNORECASE)
    if not match:
        raise ValueError(f"unreadable source {statement!r}")
    kind, words = match.group(1).lower(), match.group(2).split()

    if kind == "pulse":
        if len(words) != 7:
            raise ValueError(f"pulse needs 7 values: {statement!r}")
        low, high = logic(words[0]), logic(words[1])
        delay, rise, _, width, period = (nanoseconds(word) for word in words[2:])
        return lambda t: high if t >= delay and (t - delay) % period < rise + width else low

    if len(words) % 2 or len(words) < 2:
        raise ValueError(f"pwl needs time and level pairs: {statement!r}")
    points = [(nanoseconds(words[i]), logic(words[i + 1])) for i in range(0, len(words), 2)]
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise ValueError(f"pwl times must rise: {statement!r}")

    def level(t):
        # Read only between ramps, so the last point at or before t gives the level
        return [value for time, value in points if time <= t][-1]

    return level


def sources(text):
    found = {}
    for statement in statements(text):
        words = statement.split()
        if words[0].lower().startswith("vd") and len(words) > 1 and words[1] in MSBS + ["D0", "D1"]:
            found[words[1]] = waveform(statement)
    missing = [net for net in MSBS + ["D0", "D1"] if net not in found]
    if missing:
        raise ValueError(f"no source for {', '.join(missing)}")
    return found


def stop_time(text):
    match = re.search(r"^tran \S+ (\S+)", text, re.MULTILINE)
    if not match:
        raise ValueError("no tran statement")
    return nanoseconds(match.group(1))


def changes(text):
    """Number of code changes that the transient covers, each followed by a full period."""
    count = (stop_time(text) - FIRST_CHANGE) / PERIOD
    if count < 1 or abs(count - round(count)) > 1e-6:
        raise ValueError(f"tran stop {stop_time(text)} ns does not end a period after a change")
    return round(count)


def codes(text):
    """D[7:0] as (msbs, d1, d0) at time 0 and in the middle of each period after a change."""
    waves = sources(text)
    times = [0.0] + [FIRST_CHANGE + PERIOD * (m + 0.5) for m in range(changes(text))]
    read = []
    for t in times:
        msbs = sum(waves[net](t) << bit for bit, net in enumerate(MSBS))
        read.append((msbs, waves["D1"](t), waves["D0"](t)))
    return read


def gates(text):
    """Inputs ROW, ROW_NEXT, COLUMN of each local gate, by its ON net."""
    wiring = {}
    for statement in statements(text):
        words = statement.split()
        if words[0].lower().startswith("xgate"):
            if len(words) != 8 or words[-1] != "local_gate":
                raise ValueError(f"unreadable local gate {statement!r}")
            wiring[words[4]] = tuple(words[1:4])
    return wiring


def samples_expected(text):
    match = re.search(r"abs\((\d+) - samples\)", text)
    if not match:
        raise ValueError("no expected sample count in wrong_outputs")
    return int(match.group(1))


# DECODER LOGIC

def nets(code):
    """Levels of the decoder lines and the tied inputs for a 6-bit code."""
    rows, columns = divmod(code, 8)
    levels = {"VDDD": 1, "0": 0}
    for k in range(1, 8):
        levels[f"ROW{k}"] = int(rows >= k)
        levels[f"COLUMN{k}"] = int(columns >= k)
    return levels


def outputs(code, wiring):
    levels = nets(code)
    for on, (row, row_next, column) in wiring.items():
        levels[on] = levels[row_next] | (levels[row] & levels[column])
    return levels


def missing_edges(read, wiring):
    """Outputs, lines and dummy inputs that do not both rise and fall after time 0."""
    seen = {}
    previous = None
    for msbs, d1, d0 in read:
        levels = outputs(msbs, wiring)
        levels.update(D1=d1, D0=d0)
        if previous is not None:
            for net, value in levels.items():
                if value != previous[net]:
                    seen.setdefault(net, set()).add("rises" if value else "falls")
        previous = levels
    missing = []
    for net in sorted(wiring) + LINES + ["D0", "D1"]:
        for edge in ("rises", "falls"):
            if edge not in seen.get(net, set()):
                missing.append(f"{net} never {edge}")
    return missing


def steps(read):
    return {(before[0], after[0]) for before, after in zip(read, read[1:])}


# TESTS OF THE BENCH

def test_bench_toggles_everything_both_ways():
    text = BENCH.read_text()
    assert missing_edges(codes(text), gates(text)) == []


def test_local_gates_follow_the_thermometer():
    wiring = gates(BENCH.read_text())
    assert len(wiring) == 63
    for code in range(64):
        levels = outputs(code, wiring)
        assert sorted(on for on in wiring if levels[on]) == sorted(f"on{n // 8}{n % 8}" for n in range(code))


def test_bench_keeps_the_worst_changes():
    found = steps(codes(BENCH.read_text()))

    # wrap, each row line rising alone, each column line rising alone
    assert (63, 0) in found
    assert {(8 * i + 7, 8 * i + 8) for i in range(7)} <= found
    assert {(k - 1, k) for k in range(1, 8)} <= found

    # Cell 0 settles 10 ps sooner at tt when a jump replaces these steps
    assert {(code, code + 1) for code in range(56, 63)} <= found


def test_samples_match_the_changes():
    text = BENCH.read_text()
    assert samples_expected(text) == changes(text)


# TESTS OF THE READER

FULL_COUNT = """vd0 D0 0 pulse(0 {vdd} 5.5n 100p 100p 4.9n 10n)
vd1 D1 0 pulse(0 {vdd} 10.5n 100p 100p 9.9n 20n)
vd2 D2 0 pulse(0 {vdd} 5.5n 100p 100p 4.9n 10n)
vd3 D3 0 pulse(0 {vdd} 10.5n 100p 100p 9.9n 20n)
vd4 D4 0 pulse(0 {vdd} 20.5n 100p 100p 19.9n 40n)
vd5 D5 0 pulse(0 {vdd} 40.5n 100p 100p 39.9n 80n)
vd6 D6 0 pulse(0 {vdd} 80.5n 100p 100p 79.9n 160n)
vd7 D7 0 pulse(0 {vdd} 160.5n 100p 100p 159.9n 320n)
"""


def deck(sources_text, stop="325.5n"):
    """The bench's local gates with other sources and another stop time."""
    wiring = "\n".join(line for line in BENCH.read_text().splitlines() if line.startswith("xgate"))
    return f"{sources_text}\n{wiring}\n.control\ntran 10p {stop} 0 20p\n.endc\n"


def test_full_count_reads_every_code():
    read = codes(deck(FULL_COUNT))
    assert [msbs for msbs, _, _ in read] == list(range(64)) + [0]
    assert missing_edges(read, gates(deck(FULL_COUNT))) == []


def test_one_missing_fall_is_reported():
    # The full count wrapping to 1 in place of 0 leaves cell 0 on
    text = deck(FULL_COUNT)
    read = codes(text)
    read[-1] = (1, *read[-1][1:])
    assert missing_edges(read, gates(text)) == ["on00 never falls"]


def test_one_missing_rise_is_reported():
    # Wrapping from 62 leaves cell 62 off throughout
    text = deck(FULL_COUNT)
    read = [code for code in codes(text) if code[0] != 63]
    assert missing_edges(read, gates(text)) == ["on76 never rises", "on76 never falls"]


def test_missing_source_fails():
    text = deck(FULL_COUNT.replace("vd7 D7", "* vd7 D7"))
    with pytest.raises(ValueError, match="no source for D7"):
        codes(text)


def test_odd_pwl_fails():
    text = deck(FULL_COUNT.replace("vd7 D7 0 pulse(0 {vdd} 160.5n 100p 100p 159.9n 320n)", "vd7 D7 0 pwl(0 0 5.5n)"))
    with pytest.raises(ValueError, match="pairs"):
        codes(text)


def test_unknown_level_fails():
    text = deck(FULL_COUNT.replace("vd7 D7 0 pulse(0 {vdd}", "vd7 D7 0 pulse(0 3.3"))
    with pytest.raises(ValueError, match="neither 0 nor"):
        codes(text)


def test_stop_between_periods_fails():
    with pytest.raises(ValueError, match="does not end a period"):
        codes(deck(FULL_COUNT, stop="323n"))


def test_missing_sample_count_fails():
    with pytest.raises(ValueError, match="no expected sample count"):
        samples_expected(deck(FULL_COUNT))
