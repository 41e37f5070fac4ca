"""SPICE layer: the cache key follows included files; run_deck raises on a failed .meas,
an ngspice error or an unfinished point, caches only success; parse_log refuses bad lines."""
import math

import pytest

from acxpi.spice.cache import cache_key
from acxpi.spice.deck import include_files
from acxpi.spice.runner import SpiceError, ngspice_version, parse_log, run_deck

RC = """* tiny RC
V1 a 0 PWL(0 0 1n 1)
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
tran 10p 5n
echo "ACXPI begin {point}"
meas tran x when v(b)={level} rise=1
echo "ACXPI meas {point} A->Y_fall x $&x"
{end}.endc
.end
"""


def rc_deck(point="p7", level=0.5, end=True):
    return RC.format(point=point, level=level, end=f'echo "ACXPI end {point}"\n' if end else "")


def cache_empty(root):
    return not (root / "cache").exists() or not any((root / "cache").iterdir())


def test_cache_key_follows_nested_include(tmp_path, monkeypatch):
    # deck -> m.sp -> models/inner.sp, each path relative to the file that names it
    monkeypatch.chdir(tmp_path)
    (tmp_path / "models").mkdir()
    inner = tmp_path / "models" / "inner.sp"
    inner.write_text(".model dx d is=1e-14\n")
    (tmp_path / "m.sp").write_text(".include models/inner.sp\n")
    deck = "* deck\n.include m.sp\nR1 a 0 1k\n.end\n"
    assert include_files(deck) == sorted([tmp_path / "m.sp", inner])
    before = cache_key(deck, "ngspice-x")
    assert cache_key(deck, "ngspice-x") == before
    inner.write_bytes(inner.read_bytes().replace(b"14", b"15"))
    assert cache_key(deck, "ngspice-x") != before


def test_lib_file_section_followed(tmp_path):
    lib = tmp_path / "models.lib"
    lib.write_text(".lib tt\n.model dx d is=1e-14\n.endl tt\n")
    deck = f'.lib "{lib}" tt\nR1 a 0 1k\n'
    assert include_files(deck) == [lib]
    before = cache_key(deck, "v")
    lib.write_text(".lib tt\n.model dx d is=2e-14\n.endl tt\n")
    assert cache_key(deck, "v") != before


def test_lib_section_alone_is_not_a_file(tmp_path):
    assert include_files(".lib tt\n.model dx d is=1e-14\n.endl tt\n", base=tmp_path) == []


def test_missing_include_raises(tmp_path):
    (tmp_path / "m.sp").write_text(f".include {tmp_path / 'gone.sp'}\n")
    with pytest.raises(FileNotFoundError, match="gone.sp"):
        cache_key(f".include {tmp_path / 'm.sp'}\n", "v")


def test_failed_meas_names_deck_point_arc_and_is_not_cached(tmp_path):
    with pytest.raises(SpiceError) as e:
        run_deck(rc_deck(level=5), "tiny", ["p7"], root=tmp_path, log=lambda s: None)
    assert cache_empty(tmp_path)
    for word in ("tiny", "p7", "A->Y_fall"):
        assert word in str(e.value)


def test_ngspice_error_names_deck(tmp_path):
    deck = rc_deck().replace("C1 b 0 1p\n", "C1 b 0 1p\nQ9 b 0\n")
    with pytest.raises(SpiceError, match="tiny"):
        run_deck(deck, "tiny", ["p7"], root=tmp_path, log=lambda s: None)
    assert cache_empty(tmp_path)


def test_point_never_ending_raises(tmp_path):
    with pytest.raises(SpiceError, match=r"tiny.*p7.*never ended"):
        run_deck(rc_deck(end=False), "tiny", ["p7"], root=tmp_path, log=lambda s: None)
    assert cache_empty(tmp_path)


def test_success_then_cache_hit(tmp_path):
    logs = []
    value = run_deck(rc_deck(), "tiny", ["p7"], root=tmp_path, log=logs.append)
    # tau = 1k x 1p = 1 ns; the 1 V/ns ramp leaves v(b) = 1/e at 1 ns, then
    # v(b) = 1 - (1 - 1/e) exp(-(t - 1 ns)/tau) reaches 0.5 V at 1 ns + tau ln(2 (1 - 1/e))
    assert value["p7"]["x"] == pytest.approx(1e-9 + 1e-9 * math.log(2 * (1 - math.exp(-1))), rel=1e-2)
    again = run_deck(rc_deck(), "tiny", ["p7"], root=tmp_path, log=logs.append)
    assert again == value
    assert "cache hit" in logs[-1] and "cache hit" not in logs[0]


def test_ngspice_version():
    assert "ngspice" in ngspice_version()


def test_parse_log_reads_values():
    text = "ACXPI begin p1\nACXPI meas p1 A->Y_rise x 1.5E-11\nACXPI end p1\n"
    res = parse_log(text, "d", ["p1"])
    assert res.values == {"p1": {"x": 1.5e-11}}
    assert res.arcs == {("p1", "x"): "A->Y_rise"}


@pytest.mark.parametrize("line", ["ACXPI bogus p1", "ACXPI meas p1", "ACXPI begin"])
def test_parse_log_unparsed_line_raises(line):
    with pytest.raises(SpiceError, match="unparsed"):
        parse_log(f"ACXPI begin p1\n{line}\nACXPI end p1\n", "d", ["p1"])


@pytest.mark.parametrize("value", ["1.5E-1l", "nope", "", "nan", "inf", "-inf"])
def test_parse_log_garbled_value_raises(value):
    text = f"ACXPI begin p1\nACXPI meas p1 A->Y_rise x {value}\nACXPI end p1\n"
    with pytest.raises(SpiceError, match=r"d: point p1, arc A->Y_rise"):
        parse_log(text, "d", ["p1"])
