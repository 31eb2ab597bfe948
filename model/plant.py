from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm

from model.loop import network_matrix

VDD = 1.8


@dataclass
class Controls:
    vco_band: int = 8
    ilfd_band: int = 8
    bias_en: bool = False
    cp_en: bool = False
    lpf_hold: bool = True


def locking_delay(window, f_input):
    """fb delay in s from the ILFD's locking phase at f_input inside window (low, high).

    Across the lock window the output phase moves from -90 to +90 degrees (Adler), so fb
    moves by a quarter of the output period each side of the centre. An input above the
    centre delays fb.
    """
    if window is None or not window[1] > window[0]:
        raise ValueError(f"no lock window {window}")
    low, high = window
    x = np.clip(2 * (f_input - 0.5 * (low + high)) / (high - low), -1.0, 1.0)
    output_period = 2 / f_input
    return output_period / (2 * np.pi) * float(np.arcsin(x))


class Plant:
    """Pump, filter, VCO, ILFD, dividers and PFD around the controller, advanced edge by edge.

    The state is (v1, cp_out, vctl, phase, 1): v1 across C1, cp_out on C2, vctl on C3 and the
    VCO phase in cycles. Between two events the pump current, the hold switch and the VCO
    tuning slope are constant, so one matrix exponential carries the state exactly.

    The ILFD either stops fb (outside its code's window) or locks with a phase that moves fb
    by up to a quarter of its output period. A slip swallows one VCO cycle, so the next fb
    edge comes exactly one VCO period late.

    win and win_narrow are latches that take the phase error at each PFD reset, as the pfd
    cell's latches do, so a stopped fb leaves both as the last reset set them.
    """

    def __init__(self, fit, f_ref, vctl=0.0):
        self.fit = fit
        self.period = 1 / f_ref
        self.x = np.array([vctl, vctl, vctl, 0.0, 1.0])
        self.t = 0.0
        self.controls = Controls()
        self.bias_time = None
        self.up = self.down = False
        self.first_edge_time = None
        self.reset_time = None
        self.flagged = False                    # win latch
        self.flagged_narrow = False             # win_narrow latch
        self.next_count = fit.divide
        self.pending = []                       # divider edges on their way to the PFD
        self.fb_cut = False                     # fb stopped from outside, as by a broken divider
        self.cycle = 0                          # reference cycles run
        self.slip_every = {}                    # ILFD code: reference cycles between slips
        self.slip_times = []                    # single slips, in s
        self.slips = 0

    @property
    def vctl(self):
        return float(self.x[2])

    def f_vco(self):
        return self.fit.f_vco(self.controls.vco_band, self.vctl)

    # STATE MATRIX
    def matrix(self, current, vctl0):
        fit, hold = self.fit, self.controls.lpf_hold and self.controls.bias_en
        band = self.controls.vco_band
        slope = self.slope(band, vctl0)
        a = network_matrix(fit, current, slope, fit.f_vco(band, vctl0) - slope * vctl0)
        if hold:
            a[1, 1] -= 1 / (fit.r_hold * fit.c2)
            a[1, 4] += fit.vmid / (fit.r_hold * fit.c2)
        return a

    def slope(self, band, vctl):
        """Tuning slope of the grid segment that holds vctl, zero beyond the grid."""
        grid = self.fit.vctl_grid
        if not grid[0] <= vctl < grid[-1]:
            return 0.0
        k = int(np.searchsorted(grid, vctl, side="right")) - 1
        curve = self.fit.bands[band]
        return (curve[k + 1] - curve[k]) / (grid[k + 1] - grid[k])

    def pump_current(self):
        if not (self.controls.cp_en and self.controls.bias_en):
            return 0.0
        i_up, i_down = self.fit.current(self.vctl)
        return i_up * self.up - i_down * self.down

    # FEEDBACK PATH
    def fb_running(self, t):
        c = self.controls
        if self.fb_cut or not c.bias_en or self.bias_time is None or t < self.bias_time + self.fit.start_time:
            return False
        return self.fit.ilfd_locks(c.ilfd_band, self.f_vco())

    def locking_delay(self):
        return locking_delay(self.fit.ilfd_windows[self.controls.ilfd_band], self.f_vco())

    # ILFD SLIPS
    def slip_slowly(self, code, every):
        """Make the ILFD slip once every `every` reference cycles while it runs on code."""
        if not 0 <= code < len(self.fit.ilfd_windows):
            raise ValueError(f"no ILFD code {code}")
        if int(every) != every or every < 1:
            raise ValueError(f"slip period {every} is not a whole number of reference cycles")
        self.slip_every[code] = int(every)

    def cut_window(self, code, high):
        """Lower the high edge of code's lock window to high, so that above it the code stops fb
        as the code one past the slip-free run does."""
        if not 0 <= code < len(self.fit.ilfd_windows) or self.fit.ilfd_windows[code] is None:
            raise ValueError(f"no ILFD window for code {code}")
        low, old_high = self.fit.ilfd_windows[code]
        if not low < high < old_high:
            raise ValueError(f"{high / 1e9:.4f} GHz is not inside the window of code {code}")
        windows = list(self.fit.ilfd_windows)
        windows[code] = (low, high)
        self.fit = replace(self.fit, ilfd_windows=windows)

    def slip_at(self, time):
        self.slip_times = sorted(self.slip_times + [time])

    def slip(self):
        self.next_count += 1
        self.slips += 1

    # PFD
    def latch(self, error):
        self.flagged = bool(error > self.fit.window)
        self.flagged_narrow = bool(error > self.fit.window_narrow)

    def pfd_edge(self, t, from_ref):
        if from_ref:
            self.up = True
        else:
            self.down = True
        if self.up and self.down:
            if self.first_edge_time is not None:
                self.latch(t - self.first_edge_time)
            self.first_edge_time = None
            if self.reset_time is None:
                self.reset_time = t + self.fit.reset_pulse
        elif self.first_edge_time is None:
            self.first_edge_time = t

    def pfd_reset(self):
        self.up = self.down = False
        self.reset_time = None
        self.first_edge_time = None

    # ADVANCE
    def advance(self, stop):
        """Carry the state to stop through reset and divider events; return fb rising edges."""
        edges = []
        while self.t < stop:
            events = [stop]
            if self.reset_time is not None:
                events.append(self.reset_time)
            if self.pending:
                events.append(self.pending[0])
            end = min(events)
            current = self.pump_current()
            vctl0 = self.vctl
            a = self.matrix(current, vctl0)
            x_end = expm(a * (end - self.t)) @ self.x
            if x_end[3] >= self.next_count:
                end = self.crossing(a, end)
                x_end = expm(a * (end - self.t)) @ self.x
                self.next_count += self.fit.divide
                if self.fb_running(end):
                    self.pending.append(end + self.fit.divider_delay + self.locking_delay())
            # The pump has no current left at a rail, so no node of the filter passes one.
            x_end[:3] = np.clip(x_end[:3], 0.0, VDD)
            self.x, self.t = x_end, end

            if self.pending and self.t >= self.pending[0]:
                self.pending.pop(0)
                edges.append(self.t)
                self.pfd_edge(self.t, from_ref=False)
            if self.reset_time is not None and self.t >= self.reset_time:
                self.pfd_reset()
        return edges

    def crossing(self, a, end):
        """Time at which the VCO phase reaches the next divider count, by Newton steps."""
        t = self.t + (self.next_count - self.x[3]) / (a[3] @ self.x)
        for _ in range(4):
            x = expm(a * (t - self.t)) @ self.x
            correction = (self.next_count - x[3]) / (a[3] @ x)
            t = min(max(t + correction, self.t), end)
            if abs(correction) < 1e-16:
                break
        return t

    def reference_cycle(self, controls, ref_edge=True):
        """One reference period from a rising reference edge at self.t.

        Returns win and win_narrow as latched at the last PFD reset, and the fb rising edges
        within the period.
        """
        if controls.bias_en and not self.controls.bias_en:
            self.bias_time = self.t
        self.controls = controls
        start = self.t
        self.cycle += 1

        # slips
        every = self.slip_every.get(controls.ilfd_band)
        if every and self.cycle % every == 0 and self.fb_running(start):
            self.slip()
        while self.slip_times and self.slip_times[0] <= start:
            self.slip_times.pop(0)
            self.slip()

        if ref_edge:
            self.pfd_edge(start, from_ref=True)
        win, win_narrow = self.flagged, self.flagged_narrow
        edges = self.advance(start + self.period)
        return win, win_narrow, edges
