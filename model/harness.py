import heapq

from cocotb.simtime import get_sim_time
from cocotb.triggers import RisingEdge, Timer

from model.plant import Controls, Plant

WIN_DELAY_PS = 200                              # win follows the reference edge that sets it
OUTPUT_DELAY_PS = 1                             # controller outputs are read just after a reference edge


class Harness:
    """Drives the controller's clocks and both PFD flags from the plant, one reference period at a time."""

    def __init__(self, dut, fit, f_ref, vctl=0.0):
        self.dut = dut
        self.period_ps = round(1e12 / f_ref)
        self.plant = Plant(fit, 1e12 / self.period_ps, vctl)
        self.queue = []
        self.now_ps = 0
        self.cycle = 0
        self.ref_running = True
        self.forced_flags = set()               # reference cycles with win and win_narrow forced high
        self.forced_narrow = set()              # reference cycles with win_narrow alone forced high
        self.flag_count = 0
        self.narrow_count = 0
        self.history = []                       # (cycle, vco_band, ilfd_band, cp_en, lpf_hold, win, win_narrow, fb edges)
        self.states = []                        # (time in us, cycle, sequencer state) at each change of state

    def reset_inputs(self):
        self.dut.ref_clk.value = 0
        self.dut.fb_clk.value = 0
        self.dut.win.value = 0
        self.dut.win_narrow.value = 0
        self.dut.reg_addr.value = 0
        self.dut.reg_wdata.value = 0
        self.dut.reg_we.value = 0

    def controls(self):
        d = self.dut
        return Controls(vco_band=int(d.vco_band.value), ilfd_band=int(d.ilfd_band.value),
                        bias_en=bool(int(d.bias_en.value)), cp_en=bool(int(d.cp_en.value)),
                        lpf_hold=bool(int(d.lpf_hold.value)))

    # DRIVER
    async def run(self):
        while True:
            start = self.now_ps
            if self.ref_running:
                self.dut.ref_clk.value = 1
                heapq.heappush(self.queue, (start + self.period_ps // 2, 0, "ref_clk", 0))
            await Timer(OUTPUT_DELAY_PS, "ps")
            self.now_ps += OUTPUT_DELAY_PS

            controls = self.controls()
            self.note_state()
            win, win_narrow, edges = self.plant.reference_cycle(controls, ref_edge=self.ref_running)
            win = win or self.cycle in self.forced_flags
            win_narrow = win_narrow or win or self.cycle in self.forced_narrow
            self.flag_count += win
            self.narrow_count += win_narrow
            self.history.append((self.cycle, controls.vco_band, controls.ilfd_band,
                                 controls.cp_en, controls.lpf_hold, win, win_narrow, len(edges)))
            if self.ref_running:
                heapq.heappush(self.queue, (start + WIN_DELAY_PS, 1, "win", int(win)))
                heapq.heappush(self.queue, (start + WIN_DELAY_PS, 1, "win_narrow", int(win_narrow)))
            half_fb = round(0.5e12 * self.plant.fit.divide / max(self.plant.f_vco(), 1e9))
            for edge in edges:
                rise = max(round(edge * 1e12), self.now_ps)
                heapq.heappush(self.queue, (rise, 2, "fb_clk", 1))
                heapq.heappush(self.queue, (rise + half_fb, 3, "fb_clk", 0))

            stop = start + self.period_ps
            while self.queue and self.queue[0][0] < stop:
                when, _, name, value = heapq.heappop(self.queue)
                if when > self.now_ps:
                    await Timer(when - self.now_ps, "ps")
                    self.now_ps = when
                getattr(self.dut, name).value = value
            await Timer(stop - self.now_ps, "ps")
            self.now_ps = stop
            self.cycle += 1

    def note_state(self):
        value = self.dut.state.value
        state = int(value) if value.is_resolvable else None
        if not self.states or self.states[-1][2] != state:
            self.states.append((self.microseconds(), self.cycle, state))

    # HELPERS
    @staticmethod
    def microseconds():
        return float(get_sim_time("us"))

    async def write(self, address, data):
        await RisingEdge(self.dut.clk_logic)
        await Timer(1, "ns")
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_we.value = 1
        await RisingEdge(self.dut.clk_logic)
        await Timer(1, "ns")
        self.dut.reg_we.value = 0

    async def read(self, address):
        await RisingEdge(self.dut.clk_logic)
        await Timer(1, "ns")
        self.dut.reg_addr.value = address
        await Timer(1, "ns")
        return int(self.dut.reg_rdata.value)

    async def wait_for(self, name, value, within_us, poll_ns=8):
        """Wait until output name reads value; return the wait in us, or None after within_us.

        Polls on a timer, not on clk_logic, because clk_logic stops with the reference.
        """
        signal = getattr(self.dut, name)
        start = self.microseconds()
        while self.microseconds() - start < within_us:
            if signal.value.is_resolvable and int(signal.value) == value:
                return self.microseconds() - start
            await Timer(poll_ns, "ns")
        return None
