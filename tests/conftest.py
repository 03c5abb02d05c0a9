import numpy as np
import pytest

# tests/logic holds the Icarus benches, which pytest must not collect
collect_ignore = ["logic"]

F0 = 2.44e9
PERIOD = 1 / F0


class Run:
    """A made-up pa_cal run with known answers, in wrdata's format."""

    # TIMELINE
    short = dict(end=125.0, startup=22.0, rstn=30.3, done=52.7, step=90.0, periods=20,
                 settle=20.0, step_settle=20.0)
    default = dict(end=370.0, startup=60.0, rstn=120.3, done=190.7, step=275.0,
                   periods=40, settle=50.0, step_settle=50.0)

    def __init__(self, timeline, seed=1):
        self.timeline = timeline
        ns = 1e-9
        end = timeline["end"] * ns
        rng = np.random.default_rng(seed)
        steps = PERIOD / 50 * (0.5 + rng.random(int(end / PERIOD * 60)))
        jittered = np.cumsum(steps)
        quarter = np.arange(0, end, PERIOD / 4)
        edges = np.array([timeline[name] * ns + offset
                          for name in ("rstn", "done", "step") for offset in (-0.1e-9, 0.1e-9)])
        time = np.unique(np.concatenate(([0.0, end], jittered[jittered < end], quarter, edges)))
        self.time = time
        phase = 2 * np.pi * F0 * time

        def ramp(at, width):
            return np.clip((time - at * ns) / (width * ns) + 0.5, 0, 1)

        rstn = ramp(timeline["rstn"], 0.2)
        done = ramp(timeline["done"], 0.2)
        settled = ramp(timeline["done"] + 0.6 * timeline["settle"], 0.01)
        stepped = ramp(timeline["step"], 0.5)
        startup = ramp(timeline["startup"] - 10, 0.01)
        vcore = 1.2 * ramp(2.5, 5.0)

        # RF
        # Before RSTN 0.5 V (+3.98 dBm), calibrating 0.7 V, calibrated 1.0 V (+10 dBm)
        # with H2 at -40 dBc, after the step 0.2 V. The source steps from 0.1 V
        # (-16.02 dBm available) to 0.01 V (-36.02 dBm).
        amplitude = np.where(rstn < 1, 0.2 + 0.3 * startup, 0.7)
        amplitude = np.where(settled > 0, 1.0, amplitude)
        amplitude = amplitude * (1 - stepped) + 0.2 * stepped
        second = 0.01 * settled * (1 - stepped)
        self.rfout = (0.02 + amplitude * np.cos(phase + 0.7) + second * np.cos(2 * phase - 1.1)
                      + 0.05 * np.cos(3 * phase + 0.2))
        self.rfsrc = (0.1 * (1 - stepped) + 0.01 * stepped) * np.cos(phase + 0.3)

        # DRIVE SWEEP
        # Optional levels of (source, output) amplitude, each held for sweep_ns
        # from sweep_at on, with edges of 0.1 ns.
        for index, (source, output) in enumerate(timeline.get("sweep", ())):
            level = ramp(timeline["sweep_at"] + index * timeline["sweep_ns"], 0.1)
            self.rfsrc = self.rfsrc * (1 - level) + level * source * np.cos(phase + 0.3)
            self.rfout = self.rfout * (1 - level) + level * (
                0.02 + output * np.cos(phase + 0.7) + 0.05 * np.cos(3 * phase + 0.2))

        # SUPPLIES
        # Calibrated: 1.5 V x 40 mA plus the ripple term 0.01 x 0.02 / 2, and 1.2 V x 2 mA,
        # so 62.5 mW in all.
        self.vpa = 1.5 + 0.01 * np.cos(phase)
        self.ipa = 0.03 + 0.01 * settled + 0.02 * np.cos(phase)
        self.vcore = vcore
        self.icore = np.full_like(time, 0.002)

        # LOGIC
        # Code 16 in reset, trial codes while calibrating, 22 (10110) from just before DONE.
        code = np.full(time.shape, 16)
        trials = (time > timeline["rstn"] * ns) & (time < timeline["done"] * ns - 0.5e-9)
        code[trials] = 8 + (np.floor(time[trials] / 5e-9).astype(int) % 16)
        code[time >= timeline["done"] * ns - 0.5e-9] = 22
        self.bits = {f"code{bit}": vcore * ((code >> bit) & 1) for bit in range(5)}
        self.rstn = vcore * rstn
        self.done = vcore * done

        # STRESS
        # Peaks in the calibrated window: lv 1.1 V (xpa_m1), hv 2.5 V (xdrv_m7, negative).
        # The 1.8 V spike on xdrv_m3 comes before DONE and must not count.
        spike = np.exp(-(((time - (timeline["done"] - 5) * ns) / 0.1e-9) ** 2))
        self.vds = {
            "vds_lv_xpa_m1": 0.6 + 0.5 * np.cos(phase),
            "vds_lv_xdrv_m3": 0.4 + 0.3 * np.cos(phase) + 1.1 * spike,
            "vds_hv_xpa_m5": 1.0 - 1.2 * np.cos(phase),
            "vds_hv_xdrv_m7": -0.5 + 2.0 * np.cos(phase),
        }

    def columns(self):
        columns = {"time": self.time, "rfout": self.rfout, "rfsrc": self.rfsrc,
                   "rstn": self.rstn, "done": self.done}
        columns.update(self.bits)
        columns.update(vpa=self.vpa, ipa=self.ipa, vcore=self.vcore, icore=self.icore)
        columns.update(self.vds)
        return columns

    def options(self):
        return dict(periods=self.timeline["periods"], startup_ns=self.timeline["startup"],
                    settle_ns=self.timeline["settle"],
                    step_settle_ns=self.timeline["step_settle"])


def write_wrdata(path, columns):
    """Write columns as ngspice wrdata does with wr_vecnames and wr_singlescale."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = "".join(f" {name:<15}" for name in names)
    np.savetxt(path, data, fmt="% .8e", delimiter=" ", header=header, comments="")
    return path


@pytest.fixture(scope="session")
def short_run():
    return Run(Run.short)


@pytest.fixture(scope="session")
def default_run():
    return Run(Run.default)


@pytest.fixture
def make_run():
    """A short run with some of its timeline changed."""
    return lambda **changes: Run(dict(Run.short, **changes))


@pytest.fixture
def wrdata(tmp_path):
    """Writes columns to pa_cal.dat in a fresh folder and returns its path."""
    return lambda columns: write_wrdata(tmp_path / "pa_cal.dat", columns)
