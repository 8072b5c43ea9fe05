# ----------------------------------------------------------------------------
# loop.py   loop delay, repeat wait and threshold window
# ----------------------------------------------------------------------------
import math

from .inputs import SizingError


class LoopSizing:
    def slope(self, dbfs=0.0):
        """OTA output slope in V/s of the tone at dbfs."""
        conv = self.spec["converter"]
        return conv["gain_k"] * 2 * math.pi * conv["tone_hz"] * conv["full_scale_vpp"] / 2 * \
            10 ** (dbfs / 20)

    def wait_for(self, tau, comparator=None, delay=None):
        """Repeat wait for a settling time constant, rounded up to 10 ns.

        After a transfer started at the trip point plus the overshoot of the
        loop delay, the comparator lets go once the output is back past the
        trip point by its rated overdrive, and after its own delay.
        """
        timing = self.spec["timing"]
        comparator = timing["comparator_s"] if comparator is None else comparator
        delay = self.loop_delay if delay is None else delay
        step = self.output_lsb
        moved = self.slope() * delay + timing["overdrive_v"]
        if moved >= step:
            raise SizingError("the overshoot and the comparator overdrive reach a whole step")
        back = tau * math.log(step / (step - moved))
        return math.ceil((back + comparator) / 10e-9 - 1e-9) * 10e-9

    def report_timing(self):
        timing = self.spec["timing"]
        self.section("10. Loop delay and repeat wait")
        slope = self.slope()
        allowed = self.output_lsb / 4 / slope
        # the drawn OTA's loop time constant from ota_ac, and the model's beside it
        model = max(self.taus.values())
        slowest = timing["drawn_tau_s"]
        settle = slowest * math.log(1 / timing["settle_fraction"])
        self.loop_tau = slowest
        self.repeat_wait = self.wait_for(slowest, timing["drawn_comparator_s"])
        self.interval = self.output_lsb / slope
        self.say(f"OTA output slope at 0 dBFS   {slope * 1e-6:8.3f} V/us, an event every "
                 f"{self.interval * 1e6:.2f} us")
        self.say(f"delay for a quarter step     {allowed * 1e9:8.1f} ns")
        self.say(f"loop delay                   {self.loop_delay * 1e9:8.1f} ns  (drawn "
                 "comparator, phase generator and gap)")
        self.say(f"loop time constant           {slowest * 1e9:8.1f} ns  (drawn OTA with the "
                 f"drawn loads; {model * 1e9:.1f} ns from the tables)")
        self.say(f"slowest settling to {timing['settle_fraction'] * 100:g} %     "
                 f"{settle * 1e9:8.1f} ns")
        self.say(f"repeat wait                  {self.repeat_wait * 1e9:8.1f} ns  (output back "
                 f"past the trip point by {timing['overdrive_v'] * 1e3:.0f} mV, and comparator "
                 "delay)")
        if self.loop_delay > allowed:
            self.miss(f"loop delay {self.loop_delay * 1e9:.0f} ns exceeds the "
                      f"{allowed * 1e9:.0f} ns of a quarter step")
        if self.repeat_wait > timing["repeat_wait_max_s"]:
            self.miss(f"repeat wait {self.repeat_wait * 1e9:.0f} ns exceeds "
                      f"{timing['repeat_wait_max_s'] * 1e9:.0f} ns")
        if self.repeat_wait > self.interval:
            self.miss(f"the repeat wait of {self.repeat_wait * 1e9:.0f} ns exceeds the "
                      f"{self.interval * 1e9:.0f} ns between events at 0 dBFS")

    def feedback_beta(self, name):
        found, _, _ = self.ota_points(name)
        return self.feedback(name, found["input_pair"])[0]

    def report_window(self):
        conv, bounds = self.spec["converter"], self.bounds
        step = self.output_lsb
        self.section("11. Thresholds and window")
        self.say("The trip points are those of the comparator's taps (section 3).")
        # the output lags the input by the settling time constant as well
        overshoot = self.slope(conv["startup_dbfs"]) * (self.loop_delay + self.loop_tau) / step
        for name in self.corners:
            trip = self.trip[name]
            offsets = 2 * bounds["comparator_3sigma_lsb"] * step
            margin = 2 * trip - step - offsets - bounds["step_error"] * step
            loop = self.gain_table[name] * self.feedback_beta(name)
            accuracy = loop / (1 + loop)
            error = trip / step / accuracy + overshoot + bounds["comparator_3sigma_lsb"]
            self.say(f"{name:<8} trip +/-{trip * 1e3:5.1f} mV  limit-cycle margin "
                     f"{margin * 1e3:+5.1f} mV  accuracy {accuracy:.4f}  peak tracking error "
                     f"{error:.3f} LSB (overshoot {overshoot:.3f})")
            if margin <= 0:
                self.miss(f"window margin {margin * 1e3:.1f} mV at {name}")
            if error >= bounds["tracking_error_lsb"]:
                self.miss(f"peak tracking error {error:.2f} LSB at {name}")
