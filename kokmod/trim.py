import os
import re
import subprocess
import sys
from pathlib import Path

TARGET_UA = 200.0
MIRROR = 10                     # itest is a two-unit copy of the twenty-unit tail
CODES = tuple(range(8))
NOMINAL = 3
FORCE_V = 0.3
DRIFT_TEMPS = (-40, 85)
PRODUCTION_TEMP, PRODUCTION_VDD = 27, 1.8
TAIL = "@m.xota1.xmpt.msky130_fd_pr__pfet_01v8[id]"
SETTLE, WINDOW = "1.5u", "2u"

TEMPLATE = Path(__file__).resolve().parent.parent / "benches" / "trim_tail.sp"
ROW = re.compile(r"trim_row\b(.*)$")
FIELD = re.compile(r"(\w+)=(\S+)")
FAILED = re.compile(r"^\s*(?:error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such vector|no such command|undefined parameter|unable to open|is not available|failed!?\s*$", re.I | re.M)


# SELECTION

def nearest_code(itest_ua):
    """The code whose mirrored test current is nearest the target; the lower code wins a tie."""
    missing = [code for code in CODES if code not in itest_ua]
    if missing:
        raise ValueError(f"no test current for codes {missing}")
    return min(CODES, key=lambda code: (abs(MIRROR * itest_ua[code] - TARGET_UA), code))


def selected_code(rows):
    """The tester's choice from sweep rows {code: (itest_ua, tail_ua)}, read at itest alone."""
    return nearest_code({code: itest for code, (itest, _) in rows.items()})


def error_pct(tail_ua):
    return 100.0 * (tail_ua - TARGET_UA) / TARGET_UA


def steps_pct(tail_ua):
    """Step K is the change from code K-1 to code K, in % of the lower code's current."""
    missing = [code for code in CODES if code not in tail_ua]
    if missing:
        raise ValueError(f"no tail current for codes {missing}")
    return {code: 100.0 * (tail_ua[code] / tail_ua[code - 1] - 1.0) for code in CODES[1:]}


# NGSPICE OUTPUT

def parse_rows(text):
    """{temp: {code: (itest_ua, tail_ua)}} from the trim_row lines of an ngspice log."""
    table = {}
    for line in text.splitlines():
        match = ROW.search(line)
        if not match:
            continue
        fields = dict(FIELD.findall(match[1]))
        try:
            temp, code = float(fields["temp"]), int(fields["code"])
            itest, tail = float(fields["itest"]) * 1e6, float(fields["tail"]) * 1e6
        except (KeyError, ValueError) as error:
            raise ValueError(f"garbled trim row: {line.strip()}") from error
        if code not in CODES:
            raise ValueError(f"code out of range: {line.strip()}")
        if (temp, code) in ((t, c) for t, codes in table.items() for c in codes):
            raise ValueError(f"repeated trim row: {line.strip()}")
        table.setdefault(temp, {})[code] = (itest, tail)
    return table


def check_log(text):
    found = FAILED.search(text)
    if found:
        raise RuntimeError(f"ngspice failed: {text[max(0, found.start() - 100):found.end() + 100].strip()}")


# DECKS

def control(lines):
    return "\n".join([".control", "set noaskquit", *lines, ".endc", ".end", ""])


def measure(label):
    return [f"tran 2n {WINDOW}",
            f"meas tran itest avg i(vtest) from={SETTLE} to={WINDOW}",
            f"meas tran tail avg {TAIL} from={SETTLE} to={WINDOW}",
            f'echo "trim_row {label} itest=$&itest tail=$&tail"']


def deck(header, netlist, code, body, supply="vdd"):
    return "\n".join([f"* kokmod trim, {os.environ.get('SIGNOFF_CORNER', 'no corner')}",
                      f'.include "{header}"', f'.include "{netlist}"',
                      f".param trimcode={code} vforce={FORCE_V} vtrim={{{supply}}}",
                      TEMPLATE.read_text(), f".save i(vtest) {TAIL}", control(body)])


def sweep_deck(header, netlist, temp, production=False):
    """The code sweep; production=True runs it as the tester does, at 27 C and 1.8 V, whatever the corner."""
    body = []
    for code in CODES:
        # reset restores the deck's own temperature, so the tester's goes after it
        body += [f"alterparam trimcode={code}", "reset"]
        body += [f"option temp={PRODUCTION_TEMP}"] if production else []
        body += measure(f"temp={temp} code={code}")
    return deck(header, netlist, NOMINAL, body, supply=PRODUCTION_VDD if production else "vdd")


def drift_deck(header, netlist, code):
    body = []
    for temp in DRIFT_TEMPS:
        body += ["reset", f"option temp={temp}", *measure(f"temp={temp} code={code}")]
    return deck(header, netlist, code, body)


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice exited with {done.returncode}; see {folder / (name + '.log')}")
    check_log(log)
    return parse_rows(log)


# BENCHES AT A CODE

BENCH_CODE = f".param trimcode={NOMINAL}"


# A long transient may reach its operating point through failed gmin steps, so only these lines fail it.
RUN_FAILED = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small|no such vector|fatal error", re.I | re.M)


def at_code(bench, code):
    """A bench deck with its default trim code replaced by the given one."""
    if BENCH_CODE not in bench:
        raise ValueError(f"the bench no longer sets '{BENCH_CODE}'")
    return bench.replace(BENCH_CODE, f".param trimcode={code}")


# PROCEDURE

def production_code(header, netlist, folder):
    """The code a tester selects for this process corner: the sweep at 27 C and 1.8 V, read at itest."""
    sweep = simulate(folder, "trim_production", sweep_deck(header, netlist, PRODUCTION_TEMP, production=True))
    return selected_code(sweep.get(PRODUCTION_TEMP, {}))


def figures(sweep, drift, temp):
    """The printed figures from the table at the trim temperature and the drift table."""
    rows = sweep.get(temp)
    if rows is None:
        raise ValueError(f"no rows at {temp} C")
    code = selected_code(rows)
    tail = {code: tail for code, (_, tail) in rows.items()}
    result = {"error_pct": error_pct(tail[code]), "code": code, "untrimmed_pct": error_pct(tail[NOMINAL])}
    result |= {f"step_pct_{step}": value for step, value in steps_pct(tail).items()}
    for other in DRIFT_TEMPS:
        if code not in drift.get(other, {}):
            raise ValueError(f"no drift row at {other} C for code {code}")
        result[f"drift_pct_{'m' if other < 0 else ''}{abs(other)}"] = error_pct(drift[other][code][1])
    return result


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    sweep = simulate(folder, "trim_sweep", sweep_deck(header, netlist, temp))
    code = selected_code(sweep.get(temp, {}))
    drift = simulate(folder, "trim_drift", drift_deck(header, netlist, code))
    for name, value in figures(sweep, drift, temp).items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, RuntimeError, OSError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
