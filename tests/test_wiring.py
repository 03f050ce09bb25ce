import pytest

from hayret import wiring
from hayret.measure import MeasureError


def netlist(rows=2, columns=2, q=(), wordline=(), bitline=(), extra=""):
    """A small extracted array: every cell 1 fF on q and qb, every row and column coupled alike,
    with the values given in q, wordline and bitline put in their place."""
    q, wordline, bitline = dict(q), dict(wordline), dict(bitline)
    lines = [".subckt array a b", "X0 a b vss pwa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"]
    count = 0

    def capacitor(first, second, farads):
        nonlocal count
        lines.append(f"Cw{count} {first} {second} {farads:g}")
        count += 1

    for row in range(rows):
        for column in range(columns):
            name = f"xr{row}c{column}"
            true, comp = q.get(name, (1e-15, 1e-15))
            capacitor("vss", f"{name}_q", true)
            capacitor("vdda", f"{name}_qb", comp)
        capacitor(f"wwl{row}", f"rwl{row}", wordline.get(row, 1e-17))
        capacitor("pwa", f"wwl{row}", 1e-14)
    for column in range(columns):
        true, comp = bitline.get(column, (2e-15, 2e-15))
        capacitor(f"rbl{column}", f"wbl{column}", true)
        capacitor(f"wblb{column}", f"rbl{column}", comp)
    lines += [extra, ".ends array", ".subckt other x", "C1 x y 1", ".ends other"]
    return "\n".join(lines) + "\n"


def figures(text, rows=2, columns=2):
    pairs = wiring.capacitors(text)
    return (wiring.storage_nodes(pairs, rows, columns), wiring.wordlines(pairs, rows),
            wiring.bitlines(pairs, columns))


def test_known_answer():
    text = netlist(q={"xr1c0": (1.2e-15, 1e-15)}, wordline={0: 3e-17}, bitline={1: (2e-15, 2.5e-15)},
                   extra="Cw99 xr1c0_q xr1c0_qb 0.5f")
    (spread, name, q, qb), (coupling, row), (rbl, column, to_true, to_comp) = figures(text)
    assert name == "xr1c0"
    assert q == pytest.approx(1.7e-15)
    assert qb == pytest.approx(1.5e-15)
    assert spread == pytest.approx(100 * 0.2 / 1.5)
    assert (coupling, row) == (pytest.approx(3e-17), 0)
    assert column == 1
    assert (to_true, to_comp) == (pytest.approx(2e-15), pytest.approx(2.5e-15))
    assert rbl == pytest.approx(25.0)


def test_worst_in_both_orders():
    for first, second in ((1.3e-15, 1.1e-15), (1.1e-15, 1.3e-15)):
        text = netlist(q={"xr0c0": (first, 1e-15), "xr1c1": (1e-15, second)},
                       wordline={0: first * 1e-2, 1: second * 1e-2},
                       bitline={0: (first, 1e-15), 1: (1e-15, second)})
        (spread, name, _, _), (_, row), (_, column, _, _) = figures(text)
        assert name == ("xr0c0" if first > second else "xr1c1")
        assert row == (0 if first > second else 1)
        assert column == (0 if first > second else 1)
        assert spread == pytest.approx(30.0)


def test_suffixes():
    assert wiring.value("1.5f") == pytest.approx(1.5e-15)
    assert wiring.value("2.1e-16") == pytest.approx(2.1e-16)
    assert wiring.value("3meg") == pytest.approx(3e6)


def test_report_prints_every_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rows = columns = wiring.ROWS
    (tmp_path / "cells.spice").write_text(netlist(rows, columns, q={"xr3c4": (1.1e-15, 1e-15)}))
    wiring.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["q_ff"]) == pytest.approx(1.1)
    assert float(printed["qb_ff"]) == pytest.approx(1.0)
    assert float(printed["q_qb_ratio"]) == pytest.approx(1.1)
    assert float(printed["q_qb_mismatch_pct"]) == pytest.approx(10.0)
    assert float(printed["wwl_rwl_ff"]) == pytest.approx(0.01)
    assert float(printed["rbl_mismatch_pct"]) == pytest.approx(0.0)


@pytest.mark.parametrize("text", [
    "",
    ".subckt array a\nX0 a b c d nfet\n.ends\n",
    netlist().replace("1e-15", "1e-1x5"),
    netlist().replace("xr1c1_qb", "xr1c1_qx"),
    netlist().replace("rwl1", "rwlx"),
    netlist().replace("Cw0 vss xr0c0_q 1e-15", "Cw0 vss"),
    netlist().replace("wblb1 rbl1", "wblb1 rbl0"),
])
def test_missing_and_garbled_netlists_fail(text):
    with pytest.raises(MeasureError):
        figures(text)


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        wiring.main()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        wiring.main()
