import filecmp
import importlib.util
import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SCRIPT = os.path.join(ROOT, "bench", "thd_numpy.py")
CASES = os.path.join(ROOT, "tests", "cases", "thd")

spec = importlib.util.spec_from_file_location("thd_numpy", SCRIPT)
thd_numpy = importlib.util.module_from_spec(spec)
spec.loader.exec_module(thd_numpy)


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def case(name):
    return os.path.join(CASES, name)


def write_record(path, points, bins, tones, fs=6e7):
    lines = [f"# points {points} fs {fs!r} fin {bins * fs / points!r}"]
    for index in range(points):
        value = sum(
            amplitude * math.cos(2 * math.pi * frequency * index / points + phase)
            for frequency, amplitude, phase in tones
        )
        lines.append(f"{index:.1f} {value!r}")
    path.write_text("\n".join(lines) + "\n")
    return path


def figure_of(path):
    return thd_numpy.thd(str(path))[0]


# hand values

def test_third_harmonic_record():
    # third harmonic at 0.001 of the fundamental: 20 log10(0.001)
    assert figure_of(case("third_60.txt")) == pytest.approx(-60.000, abs=0.01)

    result = run(case("third_60.txt"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "thd_dbc = -60.000"
    assert "harmonic 3: bin 61, -60.000 dBc" in result.stdout


def test_second_and_fifth_harmonic_record():
    # amplitudes 0.003 and 0.004 of the fundamental add in power:
    # 10 log10(0.003^2 + 0.004^2) = 20 log10(0.005) = -46.021 dBc
    hand = 10 * math.log10(0.003 ** 2 + 0.004 ** 2)
    assert hand == pytest.approx(-46.021, abs=0.001)
    assert figure_of(case("second_fifth.txt")) == pytest.approx(hand, abs=0.01)

    result = run(case("second_fifth.txt"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "thd_dbc = -46.021"
    assert "harmonic 2: bin 62, -50.458 dBc" in result.stdout
    assert "harmonic 5: bin 101, -47.959 dBc" in result.stdout


def test_shared_harmonic_bin_counts_once(tmp_path):
    # 16 points at bin 3: harmonics 7 and 9 both fold to bin 5, so a tone
    # there at 0.01 gives -40 dBc, where counting it twice would give -36.99
    record = write_record(tmp_path / "shared.txt", 16, 3, [(3, 0.4, 0.0), (5, 0.004, 0.2)])
    assert thd_numpy.harmonic_bins(3, 16)[7] == thd_numpy.harmonic_bins(3, 16)[9] == 5
    assert figure_of(record) == pytest.approx(-40.0, abs=0.01)


def test_harmonic_at_half_the_rate(tmp_path):
    # harmonic 8 of bin 3 lands on bin 8 of 16; a cosine there of amplitude a
    # gives |X|^2 = (16 a)^2 against (8 * 0.4)^2, so 0.002 gives -40 dBc
    record = write_record(tmp_path / "nyquist.txt", 16, 3, [(3, 0.4, 0.0), (8, 0.002, 0.0)])
    assert figure_of(record) == pytest.approx(-40.0, abs=0.01)


def test_zero_harmonic_power_is_allowed():
    # an odd bin over 128 points changes sign after 64 samples, so the even
    # harmonic bins of third_60.txt hold exactly zero
    result = run(case("third_60.txt"))
    assert result.returncode == 0, result.stderr
    assert "harmonic 2: bin 2, -inf dBc" in result.stdout


# committed records

def test_generator_reproduces_records(tmp_path):
    committed = sorted(name for name in os.listdir(CASES) if name.endswith(".txt"))
    subprocess.run([sys.executable, case("make_records.py"), str(tmp_path)], check=True)
    assert sorted(os.listdir(tmp_path)) == committed
    match, mismatch, errors = filecmp.cmpfiles(CASES, tmp_path, committed, shallow=False)
    assert mismatch == [] and errors == []


@pytest.mark.parametrize("name, message", [
    ("short.txt", "header gives 128 points, the file holds 127 sample lines"),
    ("garbled.txt", "garbled.txt:42: '-1.528893367034e-01V' is not a number"),
    ("bad_header.txt", "header must read '# points N fs FS fin FIN'"),
    ("not_coherent.txt", "not coherent: fin gives 63.3 bins of 128"),
    ("folds.txt", "harmonic 7 folds onto the fundamental"),
])
def test_bad_record(name, message):
    result = run(case(name))
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr


# faults made on the fly

def edited(tmp_path, change):
    lines = open(case("third_60.txt")).read().splitlines()
    change(lines)
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def replace_line(number, text):
    def change(lines):
        lines[number] = text
    return change


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines.append(" 1.28000000e+02  0.0"), "the file holds 129 sample lines"),
    (lambda lines: lines.insert(20, ""), "the file holds 129 sample lines"),
    (replace_line(5, " 4.00000000e+00"), "expected an index and a voltage"),
    (replace_line(5, " 4.00000000e+00 1.0 2.0"), "expected an index and a voltage"),
    (replace_line(5, " 5.00000000e+00 0.1"), "index 5.00000000e+00 out of order, 4 expected"),
    (replace_line(5, " 4.5 0.1"), "out of order"),
    (replace_line(5, " 4.0 nan"), "'nan' is not a finite value"),
    (replace_line(5, " 4.0 -inf"), "'-inf' is not a finite value"),
    (replace_line(5, " 4.0 1e999"), "'1e999' is not a finite value"),
    (replace_line(5, " 4.0 1_0"), "'1_0' is not a number"),
    (replace_line(0, "# points 128 fin 2.953125e+07 fs 6e+07"), "header must read"),
    (replace_line(0, "#points 128 fs 6e+07 fin 2.953125e+07"), "header must read"),
    (replace_line(0, "# points 128 fs 6e+07 fin 2.953125e+07 extra"), "header must read"),
    (replace_line(0, "# points 128.5 fs 6e+07 fin 2.953125e+07"), "not a positive whole number"),
    (replace_line(0, "# points 128 fs 6e+07 fin abc"), "'abc' is not a number"),
    (replace_line(0, "# points 128 fs 0 fin 2.953125e+07"), "fs and fin must be positive"),
    (replace_line(0, "# points 128 fs 6e+07 fin 3e+07"), "not coherent: fin gives 64 bins"),
    (replace_line(0, "# points 128 fs 6e+07 fin 1e+308"), "give no finite bin"),
    (replace_line(0, "# points 128 fs 6e+07 fin 2.90625e+07"), "bin 62 and 128 points share the factor 2"),
    (lambda lines: lines.clear(), "the header '# points N fs FS fin FIN' is missing"),
])
def test_bad_input(tmp_path, change, message):
    result = run(str(edited(tmp_path, change)))
    assert result.returncode == 2
    assert message in result.stderr


def test_trailing_blank_lines_are_allowed(tmp_path):
    result = run(str(edited(tmp_path, lambda lines: lines.extend(["", "  ", ""]))))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "thd_dbc = -60.000"


def test_header_numbers_in_any_float_form(tmp_path):
    result = run(str(edited(tmp_path, replace_line(0, "# points 1.28e2 fs 60000000.0 fin 29531250"))))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "thd_dbc = -60.000"


@pytest.mark.parametrize("error, passes", [(0.9e-5, True), (1.1e-5, False), (-0.9e-5, True), (-1.1e-5, False)])
def test_coherence_tolerance(tmp_path, error, passes):
    fin = 63 * (1 + error) * 6e7 / 128
    result = run(str(edited(tmp_path, replace_line(0, f"# points 128 fs 6e+07 fin {fin!r}"))))
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert "not coherent" in result.stderr


def test_missing_file(tmp_path):
    result = run(str(tmp_path / "absent.txt"))
    assert result.returncode == 2
    assert "cannot read the sample file" in result.stderr


def test_no_fundamental(tmp_path):
    result = run(str(edited(tmp_path, lambda lines: lines.__setitem__(
        slice(1, None), [f"{index}.0 0.0" for index in range(128)]))))
    assert result.returncode == 2
    assert "the fundamental (bin 63) holds no power" in result.stderr


def test_harmonic_on_dc():
    # a coherent record always folds onto the fundamental first, so reach
    # the DC case through the bins alone
    with pytest.raises(thd_numpy.RecordError, match="harmonic 2 folds onto DC"):
        thd_numpy.harmonic_bins(4, 8)


def test_usage():
    assert run().returncode == 2
    assert run("--check").returncode == 2
    assert run("--bogus", "x").returncode == 2


# cross-check against the post script

def make_run(top, name, offset=None, post=None, record="third_60.txt"):
    folder = top / name
    folder.mkdir(parents=True)
    shutil.copy(case(record), folder / "thd_samples.txt")
    if offset is not None:
        figure = figure_of(case(record))
        post = f"tone at bin 63\nthd_dbc = {figure + offset:.3f}\n"
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


@pytest.mark.parametrize("offset, passes", [(0.49, True), (-0.49, True), (0.51, False), (-0.51, False)])
def test_check_tolerance(tmp_path, offset, passes):
    make_run(tmp_path, "tt", offset)
    result = run("--check", str(tmp_path))
    assert (result.returncode == 0) == passes, result.stdout + result.stderr
    assert f"tt: numpy -60.000 dBc, tcl {-60 + offset:.3f} dBc, difference {offset:+.3f} dB" in result.stdout


@pytest.mark.parametrize("first, second, worst", [
    (0.1, 0.3, "ss_hot"),
    (0.3, 0.1, "ff_cold"),
    (-0.3, 0.1, "ff_cold"),
    (0.1, -0.3, "ss_hot"),
])
def test_check_reports_largest_difference(tmp_path, first, second, worst):
    make_run(tmp_path, "ff_cold", first)
    make_run(tmp_path, "ss_hot", second, record="second_fifth.txt")
    result = run("--check", str(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    largest = first if worst == "ff_cold" else second
    assert f"largest difference {largest:+.3f} dB at {worst}" in result.stdout


def test_check_finds_mismatch_runs_below_a_corner(tmp_path):
    make_run(tmp_path, "tt", 0.0)
    make_run(tmp_path, "tt/sample_1", 0.2)
    make_run(tmp_path, "tt/sample_2", 0.51)
    result = run("--check", str(tmp_path))
    assert result.returncode == 1
    assert "tt/sample_2: numpy" in result.stdout and "fails, over 0.5 dB" in result.stdout
    assert "largest difference +0.510 dB at tt/sample_2" in result.stdout
    assert "1 of 3 runs fail" in result.stderr


@pytest.mark.parametrize("post, message", [
    (None, "post.log is missing"),
    ("", "post.log holds no line 'thd_dbc = NUMBER'"),
    ("thd = -60.0\n", "post.log holds no line 'thd_dbc = NUMBER'"),
    ("thd_dbc = n/a\n", "post.log gives thd_dbc = n/a, which is not a finite number"),
    ("thd_dbc = -inf\n", "post.log gives thd_dbc = -inf, which is not a finite number"),
    ("thd_dbc = -60.0\nthd_dbc = -60.0\n", "post.log holds 2 lines"),
])
def test_check_bad_post_log(tmp_path, post, message):
    make_run(tmp_path, "ff_hot", 0.0)
    make_run(tmp_path, "tt", post=post)
    result = run("--check", str(tmp_path))
    assert result.returncode == 1
    assert f"tt: fails: {message}" in result.stdout
    assert "ff_hot: numpy -60.000 dBc" in result.stdout


def test_check_bad_sample_file(tmp_path):
    make_run(tmp_path, "tt", post="thd_dbc = -60.000\n", record="short.txt")
    result = run("--check", str(tmp_path))
    assert result.returncode == 1
    assert "the file holds 127 sample lines" in result.stdout


def test_check_without_runs(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "post.log").write_text("thd_dbc = -60.000\n")
    result = run("--check", str(tmp_path))
    assert result.returncode == 1
    assert "no run folder with thd_samples.txt" in result.stderr


def test_check_missing_folder(tmp_path):
    result = run("--check", str(tmp_path / "absent"))
    assert result.returncode == 1
    assert "is not a folder" in result.stderr
