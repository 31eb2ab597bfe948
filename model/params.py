import json
from dataclasses import asdict, dataclass, field

import numpy as np

VCTL_GRID = (0.30, 0.45, 0.65, 0.85, 1.05, 1.25, 1.40)


@dataclass
class Fit:
    """Loop parameters at one corner, as the block benches measure them.

    Frequencies are in Hz, times in s, currents in A. A higher bank code switches
    in more capacitance, so it lowers the frequency of the VCO and of the ILFD.
    """
    corner: str = "nominal"
    divide: int = 32
    vctl_grid: list = field(default_factory=lambda: list(VCTL_GRID))
    bands: list = field(default_factory=list)         # bands[code][k]: VCO frequency at vctl_grid[k]
    i_up: list = field(default_factory=list)          # pump up current at vctl_grid[k]
    i_down: list = field(default_factory=list)        # pump down current at vctl_grid[k]
    reset_pulse: float = 150e-12                      # PFD up and down overlap at every edge
    window: float = 400e-12                           # phase error that sets win for a reference cycle
    window_narrow: float = 150e-12                    # phase error that sets win_narrow for a reference cycle
    r1: float = 15e3
    c1: float = 28e-12
    c2: float = 1.0e-12
    r3: float = 5e3
    c3: float = 0.59e-12                              # MIM, varactor, its wells and the vctl wire
    r_hold: float = 1e3                               # hold switch from cp_out to vmid
    vmid: float = 0.85
    ilfd_windows: list = field(default_factory=list)  # ilfd_windows[code]: (low, high) VCO input locked, or None
    run_width: int = 7                                # slip-free codes at 4.0 GHz, the trim's reset width
    offset_locks: list = field(default_factory=list)  # offset_locks[band]: ILFD locked at the reset offset, at vmid
    divider_delay: float = 300e-12                    # last VCO edge of a count to the fb edge
    start_time: float = 1e-6                          # bias and oscillators up after bias_en

    def f_vco(self, band, vctl):
        return float(np.interp(vctl, self.vctl_grid, self.bands[band]))

    def k_vco(self, band, vctl, dv=0.02):
        return (self.f_vco(band, vctl + dv) - self.f_vco(band, vctl - dv)) / (2 * dv)

    def vctl_for(self, band, frequency):
        """vctl that puts band at frequency, or None where the band does not reach it."""
        curve = np.asarray(self.bands[band])
        if not curve.min() <= frequency <= curve.max():
            return None
        order = np.argsort(curve)
        return float(np.interp(frequency, curve[order], np.asarray(self.vctl_grid)[order]))

    def current(self, vctl):
        """Pump up and down currents at vctl."""
        return (float(np.interp(vctl, self.vctl_grid, self.i_up)),
                float(np.interp(vctl, self.vctl_grid, self.i_down)))

    def ilfd_locks(self, code, f_input):
        window = self.ilfd_windows[code]
        return window is not None and window[0] <= f_input <= window[1]

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=1)

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            return cls(**json.load(handle))


def nominal():
    """The plan's values: 47 MHz band steps, 150 MHz/V, 140 uA, ILFD windows 480 MHz wide
    moving 67 MHz a code and centred on 4.0 GHz at code 7.5."""
    grid = np.array(VCTL_GRID)
    bands = [list(4.38e9 - 47e6 * code + 150e6 * (grid - 0.85)) for code in range(16)]
    windows = [(4.0e9 - 67e6 * (code - 7.5) - 240e6, 4.0e9 - 67e6 * (code - 7.5) + 240e6) for code in range(16)]
    return Fit(bands=bands, i_up=[140e-6] * len(grid), i_down=[140e-6] * len(grid), ilfd_windows=windows)
