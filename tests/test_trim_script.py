"""Trim script known answers over the line protocol"""

import os
import signal
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from heila import simulated, trim

ROOT = Path(__file__).resolve().parent.parent
STEP = simulated.STEP_V


def run(tmp_path, settings="", peer=None, argv=()):
    """Trim in this process against a die that answers on a pair of pipes."""
    die, fault = simulated.parse_settings(settings.split())
    log = tmp_path / "die.log"
    request_read, request_write = (os.fdopen(fd, mode, encoding="utf-8")
                                   for fd, mode in zip(os.pipe(), "rw"))
    answer_read, answer_write = (os.fdopen(fd, mode, encoding="utf-8")
                                 for fd, mode in zip(os.pipe(), "rw"))
    ending = {}

    def serve():
        ending["line"] = (peer or simulated.serve)(die, request_read, answer_write, fault)
        if not answer_write.closed:
            answer_write.close()

    thread = threading.Thread(target=serve)
    thread.start()
    code = trim.main(["--log", str(log), *argv], requests=request_write, answers=answer_read)
    request_write.close()
    thread.join()
    request_read.close()
    answer_read.close()
    text = log.read_text()
    print(f"{settings or 'nominal die'}: exit {code}, {ending['line']}")
    return code, ending["line"], text


def reading_lines(text):
    return [line for line in text.splitlines() if " read " in line]


# offset code

@pytest.mark.parametrize("raw, code", [(0.1, 32), (-0.1, 32), (0.49, 32), (-0.49, 32),
                                       (0.51, 31), (-0.51, 33), (0.9, 31), (-0.9, 33)])
def test_offset_code(tmp_path, raw, code):
    exit_code, line, log = run(tmp_path, f"offset={raw}")
    assert exit_code == trim.EXIT_TRIMMED
    assert line == f"result os={code} fc=8"
    assert log.splitlines()[-1].startswith(f"result os={code} fc=8 after ")


@pytest.mark.parametrize("raw, code", [(7.2, 25), (-7.2, 39), (31.4, 1), (-30.4, 62)])
def test_offset_code_far_from_mid_scale(tmp_path, raw, code):
    assert run(tmp_path, f"offset={raw}")[1] == f"result os={code} fc=8"


@pytest.mark.parametrize("raw, code", [(31.6, 0), (32.4, 0), (-30.6, 63), (-31.4, 63)])
def test_offset_rail_code_within_half_a_step(tmp_path, raw, code):
    # zero lies between the rail and its neighbour, or less than half a step beyond the rail
    exit_code, line, _ = run(tmp_path, f"offset={raw}")
    assert exit_code == trim.EXIT_TRIMMED
    assert line == f"result os={code} fc=8"


@pytest.mark.parametrize("raw, rail", [(32.6, 0), (40, 0), (-31.6, 63), (-40, 63)])
def test_beyond_full_scale_fails(tmp_path, raw, rail):
    exit_code, line, log = run(tmp_path, f"offset={raw}")
    assert exit_code == trim.EXIT_REJECTED
    assert line == f"fail offset search ended on rail code {rail}"
    assert log.splitlines()[-1] == line


@pytest.mark.parametrize("raw", [3.3, 0.1, -20])
def test_swapped_dac_sign_fails(tmp_path, raw):
    exit_code, line, _ = run(tmp_path, f"offset={raw} sign=-1")
    assert exit_code == trim.EXIT_REJECTED
    assert line.startswith("fail offset does not rise with the code between 32 and ")


# cutoff code

@pytest.mark.parametrize("cutoff, code", [(10e3, 8), (9e3, 11), (10.5e3, 7), (11e3, 5), (8e3, 14)])
def test_cutoff_code(tmp_path, cutoff, code):
    exit_code, line, log = run(tmp_path, f"offset=-0.9 cutoff={cutoff}")
    assert exit_code == trim.EXIT_TRIMMED
    assert line == f"result os=33 fc={code}"


@pytest.mark.parametrize("codes, code", [(0.45, 8), (0.55, 9), (-0.45, 8), (-0.55, 7)])
def test_cutoff_nearer_of_two(tmp_path, codes, code):
    # the die's 10 kHz point lies between two fc codes, nearer one or the other
    cutoff = 10e3 / simulated.RATIO ** codes
    assert run(tmp_path, f"cutoff={cutoff}")[1] == f"result os=32 fc={code}"


def cutoff_at(code):
    """Cutoff at fc 8 of a die whose 10 kHz point lies at a code, on the simulated die's ratio."""
    return 10e3 / simulated.RATIO ** (code - trim.FC_MID)


@pytest.mark.parametrize("place, code", [(14.7, 15), (15.3, 15), (0.3, 0), (-0.3, 0)])
def test_cutoff_rail_code_within_half_a_step(tmp_path, place, code):
    # between the rail and its neighbour, nearer the rail, or less than half a step beyond it
    exit_code, line, _ = run(tmp_path, f"cutoff={cutoff_at(place)}")
    assert exit_code == trim.EXIT_TRIMMED
    assert line == f"result os=32 fc={code}"


@pytest.mark.parametrize("place, code", [(15.8, 15), (-0.8, 0)])
def test_cutoff_rail_code_within_tolerance(tmp_path, place, code):
    # 0.8 of a 3.5 % step beyond the rail leaves the cutoff 2.8 % from 10 kHz
    exit_code, line, _ = run(tmp_path, f"cutoff={cutoff_at(place)}")
    assert exit_code == trim.EXIT_TRIMMED
    assert line == f"result os=32 fc={code}"


@pytest.mark.parametrize("cutoff, rail", [(20e3, 0), (5e3, 15), (cutoff_at(-0.95), 0),
                                          (cutoff_at(15.95), 15)])
def test_cutoff_out_of_range_fails(tmp_path, cutoff, rail):
    exit_code, line, _ = run(tmp_path, f"cutoff={cutoff}")
    assert exit_code == trim.EXIT_REJECTED
    assert line == f"fail cutoff search ended on rail code {rail}"


def test_gain_doubled_in_db_ends_elsewhere(tmp_path):
    # Every reading is still plausible, so the script lands six codes from the right one,
    # inside the range
    assert run(tmp_path, "cutoff=10e3")[1] == "result os=32 fc=8"
    exit_code, line, _ = run(tmp_path, "cutoff=10e3 gain_scale=2")
    assert exit_code == trim.EXIT_TRIMMED
    assert line == "result os=32 fc=14"
    assert run(tmp_path, "cutoff=10.5e3 gain_scale=2")[1] == "result os=32 fc=13"


def test_gain_doubled_in_db_fails_on_a_low_die(tmp_path):
    exit_code, line, _ = run(tmp_path, "cutoff=9e3 gain_scale=2")
    assert exit_code == trim.EXIT_REJECTED
    assert line == "fail cutoff search ended on rail code 15"


@pytest.mark.parametrize("ratio, rail", [(0.5, 15), (2, 0)])
def test_gain_ratio_off_by_two_fails(tmp_path, ratio, rail):
    exit_code, line, _ = run(tmp_path, f"gain_ratio={ratio}")
    assert exit_code == trim.EXIT_REJECTED
    assert line == f"fail cutoff search ended on rail code {rail}"


# unusable readings

FAULTS = [
    ("missing", "no answer, the tester closed its output", "(no answer)"),
    ("empty", "empty answer", "-> \n"),
    ("text", "'overrange' is not a finite number", "overrange"),
    ("nan", "'nan' is not a finite number", " nan "),
    ("error", "tester error: no reading", "error no reading"),
]


@pytest.mark.parametrize("kind, reason, logged", FAULTS)
@pytest.mark.parametrize("reading, where", [(1, "offset at os=32 fc=8"),
                                            (5, "gain at os=32 fc=8"),
                                            (8, "offset at os=32 fc=11")])
def test_unusable_reading_fails(tmp_path, kind, reason, logged, reading, where):
    # the eighth and last reading is the offset check after the cutoff trim
    exit_code, line, log = run(tmp_path, f"offset=0.49 cutoff=9e3 fault={kind}@{reading}")
    assert exit_code == trim.EXIT_TESTER
    assert line == f"fail {where}: {reason}"
    assert len(reading_lines(log)) == reading
    assert logged in log + "\n"
    assert log.splitlines()[-1] == line


@pytest.mark.parametrize("reading, where, unit, expected", [
    (1, "offset at os=32 fc=8", "mV", "V"),
    (5, "gain at os=32 fc=8", "V/V", "dB"),
])
def test_wrong_unit_fails(tmp_path, reading, where, unit, expected):
    exit_code, line, log = run(tmp_path, f"offset=0.49 fault=unit@{reading}")
    assert exit_code == trim.EXIT_TESTER
    assert line == f"fail {where}: unit '{unit}', expected '{expected}'"
    assert f" {unit}\n" in log


def scripted(replacements):
    """A peer that answers like the die except for the answers given, by request number."""

    def serve(die, requests, answers, fault):
        for number, line in enumerate(requests, 1):
            request = line.strip()
            if request.split()[0] in ("result", "fail"):
                return request
            answer = replacements.get(number, simulated.answer(die, request)[0])
            answers.write(answer + "\n")
            answers.flush()
        return None

    return serve


@pytest.mark.parametrize("answer, reason", [
    ("offset 1_0 V", "'1_0' is not a finite number"),
    ("offset 0x10 V", "'0x10' is not a finite number"),
    ("offset 1.2.3 V", "'1.2.3' is not a finite number"),
    ("offset inf V", "'inf' is not a finite number"),
    ("offset 1e999 V", "'1e999' is not a finite number"),
    ("offset -1e-4", "answer 'offset -1e-4' is not 'offset VALUE V'"),
    ("gain -1e-4 V", "answer 'gain -1e-4 V' is not 'offset VALUE V'"),
    ("offset -1e-4 V extra", "answer 'offset -1e-4 V extra' is not 'offset VALUE V'"),
    ("offset -1e-4 v", "unit 'v', expected 'V'"),
    ("error", "tester error: no reason given"),
])
def test_garbled_offset_answer_fails(tmp_path, answer, reason):
    exit_code, line, log = run(tmp_path, peer=scripted({2: answer}))
    assert exit_code == trim.EXIT_TESTER
    assert line == f"fail offset at os=32 fc=8: {reason}"
    assert f"os=32 fc=8 read offset -> {answer}\n" in log


@pytest.mark.parametrize("answer", ["", "busy", "ok ok", "error code out of range"])
def test_set_not_acknowledged_fails(tmp_path, answer):
    exit_code, line, log = run(tmp_path, peer=scripted({1: answer}))
    assert exit_code == trim.EXIT_TESTER
    assert line == f"fail set os=32 fc=8: {answer!r}, expected 'ok'"
    assert reading_lines(log) == []


def test_plain_numbers_pass(tmp_path):
    # every ordinary way of writing a number is read, one of them for each reading
    answers = {2: "offset +0.0001176 V", 4: "offset -.0037224 V", 6: "offset -1.224E-4 V",
               8: "offset 3.576e-04 V"}
    assert run(tmp_path, "offset=0.49", peer=scripted(answers))[1] == "result os=32 fc=8"


# log

def test_log_holds_every_reading_with_its_codes(tmp_path):
    die, _ = simulated.parse_settings(["offset=-11.3", "cutoff=10.75e3"])
    direct = trim.trim(die)
    exit_code, line, log = run(tmp_path, "offset=-11.3 cutoff=10.75e3")
    assert line == f"result os={direct.os_code} fc={direct.fc_code}" == "result os=43 fc=6"
    lines = log.splitlines()
    assert lines[0] == "start"
    assert lines[1] == "os=32 fc=8 read offset -> offset -2.712000e-03 V"
    assert len(reading_lines(log)) == direct.readings == len(lines) - 2
    assert lines[-1] == (f"{line} after {direct.readings} readings, offset -7.200000e-05 V, "
                         f"step 2.400000e-04 V, gain {direct.gain_db:.4f} dB")
    assert all(reading.split()[2:4] in (["read", "offset"], ["read", "gain"])
               for reading in reading_lines(log))
    assert "os=43 fc=6 read gain 10000 -> gain " in log


def test_log_keeps_earlier_dice(tmp_path):
    run(tmp_path, "offset=0.9", argv=["--die", "W01-X1Y1"])
    _, _, log = run(tmp_path, "offset=40", argv=["--die", "W01-X1Y2"])
    lines = log.splitlines()
    assert lines[0] == "start W01-X1Y1"
    assert "result os=31 fc=8 after" in log
    assert "start W01-X1Y2" in lines
    assert lines[-1] == "fail offset search ended on rail code 0"


# simulated die

def test_simulated_die_known_answers():
    die, fault = simulated.parse_settings(["offset=2.5", "sign=-1", "cutoff=9e3", "ratio=1.05"])
    assert fault is None
    die.set_codes(34, 8)
    assert die.offset() == pytest.approx(0.5 * STEP)
    assert die.gain_db(9e3) == pytest.approx(-3.0103, abs=1e-4)
    die.set_codes(34, 10)
    assert die.gain_db(9e3 * 1.05 ** 2) == pytest.approx(-3.0103, abs=1e-4)
    assert die.gain_db(2 * 9e3 * 1.05 ** 2) == pytest.approx(-12.304, abs=0.001)
    with pytest.raises(ValueError):
        die.set_codes(64, 8)
    with pytest.raises(ValueError):
        die.set_codes(0, -1)


def test_simulated_die_answers():
    die, _ = simulated.parse_settings(["offset=1"])
    assert simulated.answer(die, "set os=31 fc=8") == ("ok", None)
    assert simulated.answer(die, "read offset")[0] == "offset 0.000000e+00 V"
    assert simulated.answer(die, "read gain 10000")[0] == "gain -3.010300e+00 dB"
    assert simulated.answer(die, "set os=64 fc=8")[0].startswith("error ")
    assert simulated.answer(die, "read noise")[0].startswith("error unknown request")


@pytest.mark.parametrize("words", [["offset"], ["offset=half"], ["offset=nan"], ["sign=2"],
                                   ["ratio=0"], ["depth=3"], ["fault=smoke"], ["fault=nan@x"]])
def test_simulated_die_bad_settings_fail(words):
    with pytest.raises(ValueError):
        simulated.parse_settings(words)


# command

def command(*arguments, **options):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.Popen([sys.executable, "-m", "heila.trim", *arguments], cwd=ROOT,
                            env=environment, text=True, **options)


def test_command_driven_by_a_tester(tmp_path):
    log = tmp_path / "die.log"
    die, _ = simulated.parse_settings(["offset=-0.51", "cutoff=9e3"])
    script = command("--log", str(log), stdin=subprocess.PIPE, stdout=subprocess.PIPE)
    line = simulated.serve(die, script.stdout, script.stdin)
    script.stdin.close()
    script.stdout.close()
    assert script.wait(timeout=60) == trim.EXIT_TRIMMED
    print(f"command: {line}")
    assert line == "result os=33 fc=11"
    assert die.codes == (33, 11)
    assert log.read_text().splitlines()[-1].startswith("result os=33 fc=11 after ")


def simulated_command(log, settings):
    """The command against its built-in simulated die: exit code, answer and progress."""
    script = command("--log", str(log), "--simulate", settings,
                     stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    out, err = script.communicate(timeout=60)
    print(err)
    return script.returncode, out, err


def test_command_simulated(tmp_path):
    returncode, out, err = simulated_command(tmp_path / "die.log", "offset=0.9 cutoff=9e3")
    assert returncode == trim.EXIT_TRIMMED
    assert out == "result os=31 fc=11\n"
    assert "trim: os=32 fc=8 read offset -> offset 2.160000e-04 V" in err


def test_command_simulated_nan_fails(tmp_path):
    log = tmp_path / "die.log"
    returncode, out, _ = simulated_command(log, "offset=0.9 fault=nan@2")
    assert returncode == trim.EXIT_TESTER
    assert out.startswith("fail offset at os=") and out.endswith(": 'nan' is not a finite number\n")
    assert log.read_text().splitlines()[-1] == out.strip()
    assert len(reading_lines(log.read_text())) == 2


def test_command_tester_gone(tmp_path):
    log = tmp_path / "die.log"
    script = command("--log", str(log), stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                     stderr=subprocess.PIPE)
    assert script.stdout.readline() == "set os=32 fc=8\n"
    script.stdin.close()
    script.stdout.close()
    assert script.wait(timeout=60) == trim.EXIT_TESTER
    assert "Exception ignored" not in script.stderr.read()
    script.stderr.close()
    assert log.read_text().splitlines()[-1] == "fail set os=32 fc=8: no answer, expected 'ok'"


def test_command_stopped_by_the_tester(tmp_path):
    log = tmp_path / "die.log"
    script = command("--log", str(log), stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                     stderr=subprocess.PIPE)
    assert script.stdout.readline() == "set os=32 fc=8\n"
    script.stdin.write("ok\n")
    script.stdin.flush()
    assert script.stdout.readline() == "read offset\n"
    script.send_signal(signal.SIGTERM)
    out, _ = script.communicate(timeout=60)
    assert script.returncode == trim.EXIT_TESTER
    assert out == "fail stopped by SIGTERM\n"
    assert log.read_text().splitlines()[-2:] == ["os=32 fc=8 read offset -> (stopped)",
                                                 "fail stopped by SIGTERM"]


@pytest.mark.parametrize("arguments, reason", [
    ([], "the following arguments are required: --log"),
    (["--simulate", "offset=half"], "--simulate: setting offset='half' is not a number"),
    (["--simulate", "fault=smoke"], "--simulate: fault 'smoke' is none of"),
])
def test_command_usage_fails(tmp_path, arguments, reason):
    log = [] if not arguments else ["--log", str(tmp_path / "die.log")]
    script = command(*log, *arguments, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    out, _ = script.communicate(timeout=60)
    assert script.returncode == trim.EXIT_USAGE
    assert out.startswith(f"fail {reason}")
    assert not (tmp_path / "die.log").exists()


def test_command_unwritable_log_fails(tmp_path):
    script = command("--log", str(tmp_path / "absent" / "die.log"), stdout=subprocess.PIPE,
                     stderr=subprocess.PIPE)
    out, _ = script.communicate(timeout=60)
    assert script.returncode == trim.EXIT_USAGE
    assert out.startswith("fail log ") and "No such file or directory" in out
