import os
import subprocess
import sys

import pytest

from measure import net_capacitance

CASES = os.path.join(os.path.dirname(__file__), "cases", "net_capacitance")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PAIR = os.path.join(CASES, "pair.spice")

# In amp, node carries 1.5 + 2 + 0.5 = 4.0 fF and nodeb 2 + 0.25 + 1 = 3.25 fF, the 2 fF
# between them counting on both. The cell other holds 100 fF and 1 pF on the same names.


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "measure.net_capacitance", *arguments], cwd=ROOT,
                          env=environment or dict(os.environ), capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


def test_totals_of_the_named_cell():
    totals = net_capacitance.net_capacitance(PAIR, "amp")
    assert totals["node"] == pytest.approx(4.0e-15, rel=1e-6)
    assert totals["nodeb"] == pytest.approx(3.25e-15, rel=1e-6)
    assert totals["DLB"] == pytest.approx(0.3e-15, rel=1e-6)


def test_mismatch_is_the_same_in_both_orders():
    totals = net_capacitance.net_capacitance(PAIR, "amp")
    forward = net_capacitance.pair_figures(totals, "node", "nodeb")
    backward = net_capacitance.pair_figures(totals, "nodeb", "node")
    assert forward["node_nodeb_mismatch_ff"] == pytest.approx(0.75, abs=1e-9)
    assert backward["nodeb_node_mismatch_ff"] == pytest.approx(0.75, abs=1e-9)
    assert forward["node_ff"] == pytest.approx(4.0) and backward["nodeb_ff"] == pytest.approx(3.25)


def test_command_reads_signoff_netlist_and_an_included_cell():
    environment = dict(os.environ, SIGNOFF_NETLIST=PAIR)
    result = run("amp", "node:nodeb", "load:SAO:SAOB", environment=environment)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["node_ff"] == pytest.approx(4.0, abs=1e-4)
    assert values["nodeb_ff"] == pytest.approx(3.25, abs=1e-4)
    assert values["node_nodeb_mismatch_ff"] == pytest.approx(0.75, abs=1e-4)
    assert values["load_sao_saob_mismatch_ff"] == pytest.approx(0.1, abs=1e-4)


@pytest.mark.parametrize("arguments", [
    ("amp", "node:nodeb", "--netlist", os.path.join(CASES, "missing.spice")),
    ("amp", "node:nodeb", "--netlist", os.path.join(CASES, "garbled.spice")),
    ("nocell", "node:nodeb", "--netlist", PAIR),
    ("amp", "node:tail", "--netlist", PAIR),
    ("amp", "node", "--netlist", PAIR),
])
def test_bad_input_fails(arguments):
    result = run(*arguments)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert "_ff =" not in result.stdout


def test_no_netlist_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_NETLIST"}
    result = run("amp", "node:nodeb", environment=environment)
    assert result.returncode != 0
