"""The analog model closed around the RTL logic, for any cocotb test on weavelock_logic."""

from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

from .analog import Analog
from .scenario import Trace

RESET_CYCLES = 4
# Two synchronizer edges pass after release before a register write can land.
PROGRAM_DELAY = 2
ADDRESS_CTRL = 0
ADDRESS_STATUS = 4


def ctrl_word(scenario):
    return 1 | (scenario.m - 4) << 1 | int(scenario.relock_enable) << 3 | int(scenario.cal_preset) << 4


def clock_period_ps(f_ref):
    return 2 * round(0.5e12 / f_ref)


async def run(dut, params, scenario):
    """Run one scenario from reset and return its Trace. The harness drives clk itself."""
    clock = Clock(dut.clk, clock_period_ps(scenario.f_ref_hz), unit="ps")
    clock.start()
    try:
        return await _run(dut, params, scenario)
    finally:
        clock.stop()


class Ports:
    """Handles looked up once, because a lookup costs as much as a read."""

    NAMES = ("rst_n", "cal_band", "cal_fine", "cal_preset", "cal_band_step", "bb_up", "qfd_up", "qfd_dn", "reg_addr", "reg_wdata",
             "reg_we", "reg_rdata", "band", "fine", "m", "lock", "lol", "search_fail", "state")

    def __init__(self, dut):
        for name in self.NAMES:
            setattr(self, name, getattr(dut, name))


async def _run(dut, params, scenario):
    falling = FallingEdge(dut.clk)
    ports = Ports(dut)

    # straps and reset
    ports.rst_n.value = 0
    ports.cal_band.value = scenario.cal_band
    ports.cal_fine.value = scenario.cal_fine
    ports.cal_preset.value = int(scenario.cal_preset)
    ports.cal_band_step.value = scenario.cal_band_step
    for port in (ports.bb_up, ports.qfd_up, ports.qfd_dn, ports.reg_we, ports.reg_wdata):
        port.value = 0
    ports.reg_addr.value = ADDRESS_STATUS
    for _ in range(RESET_CYCLES):
        await falling
    ports.rst_n.value = 1

    analog = Analog(params, scenario, m_start=ports.m.value.to_unsigned() + 4)
    trace = Trace(scenario.name, scenario.cycles, scenario.f_ref_hz, scenario.cycles, scenario.to_dict())
    events = list(scenario.events)
    writes = []
    program_at = PROGRAM_DELAY - 1
    release_at = None
    read_address = ADDRESS_STATUS
    length = scenario.cycles
    driven = (0, 0, 0)

    for k in range(scenario.cycles):
        await falling

        # events of this cycle
        while events and events[0].cycle == k:
            event = events.pop(0)
            if event.kind == "ref_phase_step":
                analog.step_reference(event.value)
            elif event.kind == "freq_scale":
                analog.scale_frequency(event.value)
            elif event.kind == "supply_step":
                analog.step_supply(event.value)
            elif event.kind == "freq_ramp":
                analog.ramp_frequency(event.value)
            elif event.kind == "write":
                writes.append((event.address, int(event.value)))
            elif event.kind == "read":
                read_address = event.address
            elif event.kind == "reset":
                ports.rst_n.value = 0
                release_at = k + int(event.value)
                program_at = None
        if k == release_at:
            ports.rst_n.value = 1
            program_at = k + PROGRAM_DELAY
            release_at = None

        # register port, the CTRL programming first
        if k == program_at:
            ports.reg_we.value = 1
            ports.reg_addr.value = ADDRESS_CTRL
            ports.reg_wdata.value = ctrl_word(scenario)
        elif writes and release_at is None:
            address, data = writes.pop(0)
            ports.reg_we.value = 1
            ports.reg_addr.value = address
            ports.reg_wdata.value = data & 0xFFFF
        else:
            ports.reg_we.value = 0
            ports.reg_addr.value = read_address

        # codes set at the last rising edge, then the analog cycle
        band = ports.band.value.to_unsigned()
        fine = ports.fine.value.to_unsigned()
        m = ports.m.value.to_unsigned() + 4
        result = analog.cycle(k, band, fine, m)
        decisions = (result.bb_up, result.qfd_up, result.qfd_dn)
        if decisions != driven:
            ports.bb_up.value, ports.qfd_up.value, ports.qfd_dn.value = decisions
            driven = decisions

        lock = int(ports.lock.value)
        search_fail = int(ports.search_fail.value)
        trace.band[k] = band
        trace.fine[k] = fine
        trace.m[k] = m
        trace.state[k] = ports.state.value.to_unsigned()
        trace.lock[k] = lock
        trace.lol[k] = int(ports.lol.value)
        trace.search_fail[k] = search_fail
        trace.bb_up[k] = result.bb_up
        trace.qfd_up[k] = result.qfd_up
        trace.qfd_dn[k] = result.qfd_dn
        trace.error_s[k] = result.error_s
        trace.phase_s[k] = result.phase_s
        trace.f_dco_hz[k] = result.f_dco_hz
        trace.out_phase_s[k] = result.out_phase_s
        trace.reg_rdata[k] = ports.reg_rdata.value.to_unsigned()

        if (scenario.stop_on_lock and lock) or (scenario.stop_on_fail and search_fail):
            length = k + 1
            break

    ports.reg_we.value = 0
    trace.truncate(length)
    return trace
