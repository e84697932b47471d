import re


class LogError(Exception):
    pass


PASS = re.compile(r"^PASS (\S+)$")
FAIL = re.compile(r"^FAIL (\S+): (.+)$")
DONE = re.compile(r"^DONE (\S+)$")
INFO = re.compile(r"^INFO (\S+) .+$")
TIMEOUT = re.compile(r"^TIMEOUT (\S+)")
RTL_ERROR = re.compile(r"^\[\d+\] %Error: \S+:\d+: Assertion failed in \S+: (atrevo_ctrl: .+)$")
STOP_IGNORED = re.compile(r"^-Info: \S+:\d+: Verilog \$stop, ignored due to \+verilator\+error\+limit$")
FINISH = re.compile(r"^- \S+:\d+: Verilog \$finish$")
MODEL = re.compile(r"^MODEL (PASS|FAIL) (\S+): .+$")
MODEL_END = re.compile(r"^MODEL CHECKS (\d+) FAILED$")
UNKNOWN = re.compile(r"^UNKNOWN (\S+)$")
RESET_COUNT = re.compile(r"^RESET UNKNOWN OUTPUTS (\d+) OF (\d+)$")
ICARUS_FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\S+\)$")


def _lines(text):
    if not text or not text.strip():
        raise LogError("empty log")
    return [line.rstrip("\r") for line in text.splitlines() if line.strip()]


def parse_case(text, name):
    """(passed, reason, info lines) of one closed-loop case; raises LogError on any line it cannot read."""
    verdicts = []
    rtl_errors = []
    info = []
    done = False
    for line in _lines(text):
        if done and not FINISH.match(line):
            raise LogError(f"{name}: line after DONE: {line!r}")
        if m := TIMEOUT.match(line):
            raise LogError(f"{name}: did not finish: {line}")
        if m := PASS.match(line):
            verdicts.append((m.group(1), True, ""))
        elif m := FAIL.match(line):
            verdicts.append((m.group(1), False, m.group(2)))
        elif m := DONE.match(line):
            if m.group(1) != name:
                raise LogError(f"{name}: DONE for another case: {line!r}")
            done = True
        elif m := INFO.match(line):
            if m.group(1) != name:
                raise LogError(f"{name}: INFO for another case: {line!r}")
            info.append(line)
        elif m := RTL_ERROR.match(line):
            rtl_errors.append(m.group(1))
        elif STOP_IGNORED.match(line) or FINISH.match(line):
            continue
        else:
            raise LogError(f"{name}: unparsed line: {line!r}")
    if not done:
        raise LogError(f"{name}: no DONE line, the run ended early")
    if len(verdicts) != 1:
        raise LogError(f"{name}: {len(verdicts)} verdict lines")
    case, passed, reason = verdicts[0]
    if case != name:
        raise LogError(f"{name}: verdict for another case: {case}")
    if rtl_errors:
        extra = f"{len(rtl_errors)} RTL assertion(s), first: {rtl_errors[0]}"
        reason = f"{reason}; {extra}" if reason else extra
        passed = False
    return passed, reason, info


def parse_models(text):
    """Failed model checks; raises LogError unless every line is a check or the summary."""
    failed = []
    checks = 0
    total = None
    for line in _lines(text):
        if m := MODEL.match(line):
            checks += 1
            if m.group(1) == "FAIL":
                failed.append(line)
        elif m := MODEL_END.match(line):
            total = int(m.group(1))
        elif FINISH.match(line):
            continue
        else:
            raise LogError(f"model checks: unparsed line: {line!r}")
    if total is None:
        raise LogError("model checks: no summary line, the run ended early")
    if checks == 0 or total != len(failed):
        raise LogError("model checks: summary does not match the checks")
    return failed


def parse_reset(text):
    """(count of outputs seen unknown, their names); raises LogError on any line it cannot read."""
    names = []
    count = None
    for line in _lines(text):
        if m := UNKNOWN.match(line):
            names.append(m.group(1))
        elif m := RESET_COUNT.match(line):
            if count is not None:
                raise LogError("reset test: two summary lines")
            count = int(m.group(1))
            if int(m.group(2)) == 0:
                raise LogError("reset test: no outputs watched")
        elif ICARUS_FINISH.match(line):
            continue
        else:
            raise LogError(f"reset test: unparsed line: {line!r}")
    if count is None:
        raise LogError("reset test: no summary line, the run ended early")
    if count != len(names):
        raise LogError(f"reset test: summary says {count}, {len(names)} outputs listed")
    return count, names


def tally(results):
    """(failures, cases) from (name, passed) pairs; every case must appear once."""
    names = [name for name, _ in results]
    if not names:
        raise LogError("no cases ran")
    if len(set(names)) != len(names):
        raise LogError("a case ran twice")
    return sum(1 for _, passed in results if not passed), len(names)
