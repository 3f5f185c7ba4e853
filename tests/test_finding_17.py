"""a21oi_1 B1 with A1 and A2 low, the state that the default group misreads, timed in OpenSTA against ngspice."""

import pytest

from clvtbench import adder, config, kit, pathspice, pathsta

from test_pathspice import CHAIN, chain_path

LIBERTY = config.ROOT / "liberty" / "clvtbench__tt_025C_1v80.lib"
CORNER = "tt_025C_1v80"


def verilog(netlist):
    """The netlist as structural Verilog, each port bit such as a[0] a bit of a bus."""
    buses = {}
    for port in [*netlist.inputs, *netlist.outputs]:
        name, _, bit = port.partition("[")
        buses.setdefault(name, []).append(int(bit.rstrip("]")) if bit else None)
    lines = [f"module {netlist.top} ({', '.join(buses)});"]
    for name, bits in buses.items():
        direction = "input" if any(port.startswith(f"{name}[") or port == name for port in netlist.inputs) else "output"
        width = f"[{max(bits)}:0] " if bits[0] is not None else ""
        lines.append(f"  {direction} {width}{name};")
    ports = {*netlist.inputs, *netlist.outputs}
    nets = sorted({net for instance in netlist.instances for net in instance.pins.values()} - ports)
    lines += [f"  wire {net};" for net in nets]
    for instance in netlist.instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    return "\n".join(lines + ["endmodule", ""])


@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    """OpenSTA, plain and with the constant side arcs disabled, and ngspice of the chain in two side states of B1,
    from each edge of the launch."""
    folder = tmp_path_factory.mktemp("finding17")
    mapped = folder / "chain.v"
    mapped.write_text(verilog(CHAIN))
    load = adder.load_of(LIBERTY)
    corner = next(one for one in config.corners() if one.name == CORNER)
    cases = [(chain_path(name, a1, 0), edge) for name, a1 in (("a0_low", 0), ("a0_a1", 1)) for edge in ("rise", "fall")]
    timed, apart = {}, {}
    for path, edge in cases:
        timed[path.name, edge] = pathsta.time_path(LIBERTY, mapped, CHAIN.top, path, edge, adder.SLEW, load,
                                                   folder / "sta" / f"{path.name}-{edge}")
        apart[path.name, edge] = pathsta.time_path(LIBERTY, mapped, CHAIN.top, path, edge, adder.SLEW, load,
                                                   folder / "apart" / f"{path.name}-{edge}", side_arcs_disabled=True)
    simulated = pathspice.simulate_paths(CHAIN, cases, corner, config.configuration(), kit.conventions(), adder.SLEW,
                                         load, folder / "spice")
    return timed, apart, simulated


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["a0_low", "a0_a1"])
def test_a_rising_launch_meets_the_path_gate(chain, name):
    timed, _, simulated = chain
    share = adder.error(timed[name, "rise"].delay, simulated[name, "rise"].delay)
    assert adder.passes(share), f"{name} rise: {share * 100:+.1f} %"


@pytest.mark.xfail(strict=True, reason="OpenSTA 3.1 gives a21oi_1's output the largest slew of every arc into it, "
                                       "the A1 and A2 arcs that case analysis holds constant included, so the last "
                                       "inv_4 sees a 76 ps input edge against about 42 ps from B1, and the path reads "
                                       "13.5 % (A1 low) and 10.6 % (A1 high) slow at tt_025C_1v80")
@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["a0_low", "a0_a1"])
def test_a_falling_launch_meets_the_path_gate(chain, name):
    timed, _, simulated = chain
    share = adder.error(timed[name, "fall"].delay, simulated[name, "fall"].delay)
    assert adder.passes(share), f"{name} fall: {share * 100:+.1f} %"


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["a0_low", "a0_a1"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_with_the_side_arcs_disabled_the_tables_meet_the_gate(chain, name, edge):
    _, apart, simulated = chain
    share = adder.error(apart[name, edge].delay, simulated[name, edge].delay)
    assert adder.passes(share), f"{name} {edge}: {share * 100:+.1f} %"


@pytest.mark.ngspice
def test_the_b1_stage_reads_its_own_state(chain):
    """B1 falling and Y rising, the edge of the finding: with A1 and A2 low Y pulls up through both parallel devices
    and is far faster than with A1 high, which the default group holds. OpenSTA's B1 stage follows each state."""
    timed, _, simulated = chain
    low = timed["a0_low", "rise"].stages[1].delay, simulated["a0_low", "rise"].stages[1].delay
    high = timed["a0_a1", "rise"].stages[1].delay, simulated["a0_a1", "rise"].stages[1].delay
    assert low[1] < 0.8 * high[1] and low[0] < 0.8 * high[0]
    assert abs(adder.error(*low)) <= 0.05 and abs(adder.error(*high)) <= 0.05
