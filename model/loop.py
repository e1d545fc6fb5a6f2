"""Edge-by-edge model of the delay loop, the plant that the control logic closes.

Time runs in seconds from the plant's origin, where the first logic clock edge is taken. Events
are handled in time order, one reference cycle after another: clock edges, ramp releases and
crossings, detector edges, pump pulses and the synchronisers' clock.
"""

import heapq
import math

DRIVE_KEYS = ("code", "band", "sel", "pd_en", "preset", "code_chg")
SENSE_KEYS = ("hit_s", "max_s", "min_s", "miss_s", "early", "late")

REF_RISE, REF_FALL, CK_INT, RISE_CHECK, RISE_FIRE, FB, PD_REF, PD_FB, PD_ARM, PULSE_END, \
    HIT_SAMPLE, EARLY_SAMPLE, DRIVE = range(13)


class Ramp:
    __slots__ = ("edge", "release", "slope", "held", "crossing", "fired", "amp_time", "version")

    def __init__(self, edge, release, slope, held):
        self.edge = edge
        self.release = release
        self.slope = slope
        self.held = held
        self.crossing = None
        self.fired = False
        self.amp_time = math.inf
        self.version = 0


# ramp shape

def slope(params, code, band):
    if band:
        return params.slope_per_code_low * code + params.slope_offset_low
    return params.slope_per_code_high * code + params.slope_offset_high


def ramp_level(params, slope_value, elapsed):
    """Ramp voltage a time after its release: a straight line that bends into the ceiling."""
    if elapsed <= 0:
        return params.ramp_start
    line = params.ramp_start + slope_value * elapsed
    knee, ceiling = params.ramp_knee, params.ramp_ceiling
    if line <= knee:
        return line
    span = ceiling - knee
    return ceiling - span * math.exp(-(line - knee) / span)


def ramp_slope_at(params, slope_value, elapsed):
    line = params.ramp_start + slope_value * max(elapsed, 0.0)
    knee, ceiling = params.ramp_knee, params.ramp_ceiling
    if line <= knee:
        return slope_value
    return slope_value * math.exp(-(line - knee) / (ceiling - knee))


def crossing_delay(params, slope_value, level):
    """Time from the release until the ramp reaches level; inf when it never does."""
    if slope_value <= 0:
        return math.inf
    if level <= params.ramp_start:
        return 0.0
    knee, ceiling = params.ramp_knee, params.ramp_ceiling
    if level <= knee:
        line = level
    elif level < ceiling:
        span = ceiling - knee
        line = knee - span * math.log((ceiling - level) / span)
    else:
        return math.inf
    return (line - params.ramp_start) / slope_value


def comparator_delay(params, input_slope, level):
    ratio = params.comp_reference_slope / max(input_slope, 1e-3 * params.comp_reference_slope)
    return (params.comp_delay * ratio ** params.comp_delay_slope_exponent
            + params.comp_delay_per_volt * (level - params.comp_reference_level))


def line_delay(params, fref, code, band, vctrl, inverted=False):
    """ck_ref rising edge to dll_out rising edge for a steady vctrl; None when no edge."""
    period = 1.0 / fref
    ramp_slope = slope(params, code, band)
    level = vctrl + params.comp_offset
    elapsed = crossing_delay(params, ramp_slope, level)
    ramp_time = period - params.release_delay + params.reset_onset
    if not (params.comp_recovery <= elapsed <= ramp_time - params.comp_fire_lead):
        return None
    clock = params.ck_int_delay_inverted + period / 2 if inverted else params.ck_int_delay
    local = ramp_slope_at(params, ramp_slope, elapsed)
    return (clock + params.release_delay + elapsed + comparator_delay(params, local, level)
            + params.og_delay)


# small-signal loop

def loop_gain(params, code, band, vctrl):
    """Phase correction per cycle for a small error, up and dn averaged."""
    ramp_slope = slope(params, code, band)
    elapsed = crossing_delay(params, ramp_slope, vctrl + params.comp_offset)
    local = ramp_slope_at(params, ramp_slope, elapsed)
    seconds_per_volt = 1.0 / local + params.comp_delay_per_volt
    rate = code * 0.5 * (params.pump_up_rate_per_code + params.pump_dn_rate_per_code)
    if band:
        rate *= params.pump_low_band_ratio
    return rate * seconds_per_volt


def latency(params, fref, line, tree_delay):
    """Reference cycles from a detector comparison to the first feedback edge it moves.

    line is the locked ck_ref to dll_out delay. The pump acts at the end of the reset overlap
    after the comparison; the first ramp whose crossing comes later carries the correction."""
    period = 1.0 / fref
    act = params.pd_input_delay + params.pd_reset_overlap
    crossing = line - params.og_delay
    for start in range(-8, 8):
        if start * period + crossing > act:
            break
    total = line + tree_delay
    return start + round(total / period)


def closed_loop_response(gain, cycles_latency, omega):
    """|H| at omega (radians a reference cycle) for d[n+1] = d[n] - g e[n+1-L]."""
    z = complex(math.cos(omega), math.sin(omega))
    open_part = gain * z ** (-cycles_latency)
    return abs(open_part / (1 - 1 / z + open_part))


def bandwidth_divisor(gain, cycles_latency):
    """f_ref/f_bw, the -3 dB point of the closed-loop phase response."""
    if gain <= 0 or cycles_latency < 1:
        raise ValueError("gain must be positive and the latency at least one cycle")
    target = 1 / math.sqrt(2)
    low, steps = 1e-6, 4000
    previous = closed_loop_response(gain, cycles_latency, low)
    for index in range(1, steps + 1):
        omega = low + (math.pi - low) * index / steps
        value = closed_loop_response(gain, cycles_latency, omega)
        if previous >= target > value:
            left, right = omega - (math.pi - low) / steps, omega
            for _ in range(60):
                middle = (left + right) / 2
                if closed_loop_response(gain, cycles_latency, middle) >= target:
                    left = middle
                else:
                    right = middle
            return 2 * math.pi / ((left + right) / 2)
        previous = value
    raise ValueError("no -3 dB point below the Nyquist rate")


class Plant:
    """The analog loop around the control logic, stepped one logic cycle (four references) a call.

    start_phase places the first ck_ref rising edge that long after the first logic clock edge
    (0 is the divider's own alignment); tree_delay is the replica's delay from dll_out to ck_fb
    and may be changed between calls.
    """

    def __init__(self, params, fref, tree_delay, start_phase=0.0):
        if fref <= 0:
            raise ValueError("fref must be positive")
        self.params = params
        self.period = 1.0 / fref
        self.tree_delay = float(tree_delay)
        self.start_phase = float(start_phase)
        if max(params.ck_int_delay, params.ck_int_delay_inverted) >= self.period / 2:
            raise ValueError("a clock path delay of half a period or more is outside the model")
        self.now = 0.0
        self.events = []
        self.sequence = 0
        self.next_ref = self.start_phase
        self.step_total = 0.0
        self.ref_rises = []
        self.fb_rises = []
        self.history = []
        self.pending_records = []
        self.logic_edges = 0
        self.drive = None

        # polarity switch and the rise ramp
        self.polarity = 1
        self.ramp = None
        self.pending_ck_int = []
        self.last_ck_int = None
        self.cycle_changes = [0.0, 0.0]

        # hit detector outputs, with the history of miss for the pump's gate
        self.hit = 0
        self.miss = 0
        self.miss_changes = [(-math.inf, 0)]
        self.ignore_next_sample = False

        # detector and pump pulses in progress
        self.armed = False
        self.ref_set = None
        self.fb_set = None
        self.reset_until = -math.inf
        self.up_from = None
        self.dn_from = None

        # control voltage, and the window comparators' input changes
        self.vctrl = params.vinit
        self.vctrl_time = 0.0
        self.preset = 1
        self.window_input = {"max": [(-math.inf, 0)], "min": [(-math.inf, 0)]}
        self._record_window_inputs(0.0, self.vctrl)

        # lock detector and synchronisers
        self.early_raw = 0
        self.late_raw = 0
        self.early = 0
        self.late = 0
        self.meta = {"hit": 0, "max": 0, "min": 0, "miss": 0}
        self.synced = {"hit": 0, "max": 0, "min": 0, "miss": 0}

        # max, min and miss are held over the logic period, restarted on the first falling
        # ck_ref edge after the logic clock edge
        self.held = {"max": 0, "min": 0, "miss": 0}
        self.restart = False

    # interface to the logic

    def logic_cycle(self, drive):
        """Apply the logic's outputs and run to the next logic clock edge; returns the inputs
        that the logic samples there."""
        drive = checked_drive(drive)
        edge = self.logic_edges * 4 * self.period + self.step_total
        self.logic_edges += 1
        if self.drive is None:
            self._apply_drive(drive)
        else:
            self._push(edge + self.params.logic_output_delay, DRIVE, drive)
        self.restart = True
        self._run_until(self.logic_edges * 4 * self.period + self.step_total)
        return {"hit_s": self.synced["hit"], "max_s": self.held["max"],
                "min_s": self.held["min"], "miss_s": self.held["miss"],
                "early": self.early, "late": self.late}

    def phase_step(self, seconds):
        """Delay ck_ref, and the logic clock that follows it, by seconds from the next edge on."""
        moved = max(self.next_ref + seconds, self.now)
        self.step_total += moved - self.next_ref
        self.next_ref = moved

    def set_params(self, params):
        """New parameters from now on, for a change of temperature after calibration."""
        self.params = params

    # event queue

    def _push(self, time, kind, payload=None):
        self.sequence += 1
        heapq.heappush(self.events, (time, self.sequence, kind, payload))

    def _run_until(self, stop):
        while True:
            next_event = self.events[0][0] if self.events else math.inf
            if self.next_ref < stop and self.next_ref <= next_event:
                self._advance(self.next_ref)
                self._ref_rise()
                continue
            if next_event >= stop:
                break
            time, _, kind, payload = heapq.heappop(self.events)
            self._advance(time)
            self._handle(kind, payload)
        self._advance(stop)

    def _handle(self, kind, payload):
        if kind == REF_FALL:
            self._ref_fall()
        elif kind == CK_INT:
            self._ck_int()
        elif kind == RISE_CHECK:
            self._rise_check(payload)
        elif kind == RISE_FIRE:
            self._push(self.now + self.params.og_delay + self.tree_delay, FB)
        elif kind == FB:
            self._fb()
        elif kind == PD_REF:
            self._pd_edge("ref")
        elif kind == PD_FB:
            self._pd_edge("fb")
        elif kind == PD_ARM:
            if self.drive["pd_en"] and not self.armed:
                self.armed = True
                self.ref_set = self.fb_set = None
        elif kind == PULSE_END:
            self._pulse_end()
        elif kind == HIT_SAMPLE:
            self._hit_sample(*payload)
        elif kind == EARLY_SAMPLE:
            self._early_sample(payload)
        elif kind == DRIVE:
            self._apply_drive(payload)

    # control voltage

    def _advance(self, time):
        """Move vctrl on to time: towards vinit during a preset, else by the pump's pulses."""
        if time > self.vctrl_time:
            if self.preset:
                self._relax(time)
            elif self.up_from is not None or self.dn_from is not None:
                self._charge(time)
            self.vctrl_time = time
        self.now = max(self.now, time)

    def _relax(self, time):
        p = self.params
        start, begun = self.vctrl, self.vctrl_time
        tau = p.preset_time_constant
        value = p.vinit + (start - p.vinit) * math.exp(-(time - begun) / tau)
        for name, threshold in self._thresholds():
            if (start - threshold) * (value - threshold) < 0:
                crossed = begun + tau * math.log((start - p.vinit) / (threshold - p.vinit))
                self._window_change(name, crossed, value)
        self.vctrl = value

    def _charge(self, stop):
        """Integrate the pump from vctrl_time to stop, max and miss gating up, min gating dn."""
        p, d = self.params, self.drive
        scale = d["code"] * (p.pump_low_band_ratio if d["band"] else 1.0)
        up_rate = scale * p.pump_up_rate_per_code
        dn_rate = scale * p.pump_dn_rate_per_code
        thresholds = self._thresholds()
        time, value = self.vctrl_time, self.vctrl
        for _ in range(64):
            if time >= stop:
                break
            up = (self.up_from is not None and self.up_from <= time
                  and not self.window_output("max", time) and not self._miss_at(time))
            dn = (self.dn_from is not None and self.dn_from <= time
                  and not self.window_output("min", time))
            rate = up * up_rate - dn * dn_rate
            boundaries = [stop]
            boundaries += [edge for edge in (self.up_from, self.dn_from)
                           if edge is not None and edge > time]
            for name in ("max", "min"):
                for when, _ in self.window_input[name]:
                    if when + p.window_delay > time:
                        boundaries.append(when + p.window_delay)
            boundaries += [when for when, _ in self.miss_changes if when > time]
            if rate:
                for _, threshold in thresholds:
                    crossing = time + (threshold - value) / rate
                    if crossing > time:
                        boundaries.append(crossing)
            following = min(boundaries)
            value += rate * (following - time)
            time = following
            if rate:
                self._record_window_inputs(time, value + math.copysign(1e-12, rate))
        self.vctrl = value

    def _thresholds(self):
        p = self.params
        return (("max", p.vh + p.window_offset_high), ("min", p.vl - p.window_offset_low))

    def _record_window_inputs(self, time, value):
        for name in ("max", "min"):
            self._window_change(name, time, value)

    def _window_change(self, name, time, value):
        p = self.params
        if name == "max":
            state = int(value > p.vh + p.window_offset_high)
        else:
            state = int(value < p.vl - p.window_offset_low)
        changes = self.window_input[name]
        if changes[-1][1] != state:
            changes.append((time, state))
            if len(changes) > 64:
                del changes[1:len(changes) - 32]

    def window_output(self, name, time):
        """max or min as the comparator shows it, window_delay after its input changed."""
        return _state_at(self.window_input[name], time - self.params.window_delay)

    def _miss_at(self, time):
        return _state_at(self.miss_changes, time)

    # reference clock and clock path

    def _ref_rise(self):
        p, t = self.params, self.now
        self.ref_rises.append(t)
        if len(self.ref_rises) > 16:
            del self.ref_rises[:8]
        self._finish_records(t)
        record = {"time": t, "phase_error": None, "vctrl": self.vctrl,
                  "sel": self.polarity, "code": self.drive["code"], "band": self.drive["band"],
                  "pd_en": self.drive["pd_en"], "preset": self.drive["preset"],
                  "early": self.early, "late": self.late, "max": self.window_output("max", t),
                  "min": self.window_output("min", t), "miss": self.miss, "hit": self.hit}
        self.history.append(record)
        self.pending_records.append(record)
        self.next_ref = t + self.period

        self._push(t + p.pd_input_delay, PD_REF)
        self._push(t + max(0.0, p.lock_edge_early, p.lock_edge_early_set) + 1e-15, EARLY_SAMPLE, t)
        self._push(t + self.period / 2, REF_FALL)
        if self.polarity == 1:
            self._schedule_ck_int(t + p.ck_int_delay)

    def _ref_fall(self):
        p, t = self.params, self.now
        if self.polarity == 0:
            self._schedule_ck_int(t + p.ck_int_delay_inverted)
        if self.drive["pd_en"]:
            self._push(t + p.pd_input_delay, PD_ARM)

        # synchronisers, flag hold and the lock detector's retiming, on the falling edge;
        # every flop takes its input from before the edge
        values = self.flag_inputs(t)
        for name in self.held:
            self.held[name] = int(self.synced[name] or (self.held[name] and not self.restart))
        self.restart = False
        for name in self.synced:
            self.synced[name] = self.meta[name]
            self.meta[name] = values[name]
        self.early, self.late = self.early_raw, self.late_raw

    def flag_inputs(self, time):
        """hit, max, min and miss as the synchronisers take them at a falling ck_ref edge."""
        return {"hit": self.hit, "max": self.window_output("max", time),
                "min": self.window_output("min", time), "miss": self.miss}

    def _schedule_ck_int(self, time):
        self.pending_ck_int.append(time)
        self._push(time, CK_INT)

    def _next_ck_int(self):
        if self.pending_ck_int:
            return min(self.pending_ck_int)
        p = self.params
        if self.polarity == 1:
            return self.next_ref + p.ck_int_delay
        fall = self.ref_rises[-1] + self.period / 2 if self.ref_rises else self.next_ref
        if fall <= self.now:
            fall = self.next_ref + self.period / 2
        return fall + p.ck_int_delay_inverted

    def _ck_int(self):
        p, t = self.params, self.now
        self.pending_ck_int.remove(min(self.pending_ck_int))

        # the ramp in flight ends here, and hitdet samples it a little later
        ended = self.ramp
        if ended is not None:
            end = t + p.reset_onset
            hit = not ended.held and ended.amp_time <= end - p.comp_fire_lead
            if self.ignore_next_sample and self.drive["code_chg"]:
                hit = False
                self.ignore_next_sample = False
            self._push(t + p.hit_sample_delay, HIT_SAMPLE, (int(hit), int(not ended.fired)))

        # Select is retimed on this edge; a toggle holds the ramp until the new clock's edge
        held = self.drive["sel"] != self.polarity
        if held:
            self.polarity = self.drive["sel"]
        self._record_cycle(t, ended)
        ramp = Ramp(t, t + p.release_delay + self.memory_shift(),
                    slope(p, self.drive["code"], self.drive["band"]), held)
        self.ramp = ramp
        if held:
            return
        amp_elapsed = crossing_delay(p, ramp.slope, p.vref_amp + p.comp_offset)
        ramp.amp_time = ramp.release + amp_elapsed
        self._schedule_rise(ramp)

    def _record_cycle(self, time, ended):
        # a held ramp's cycle is the Select flip's, whose hold the model already treats
        change = 0.0
        if self.last_ck_int is not None and ended is not None and not ended.held:
            change = time - self.last_ck_int - self.period
        self.cycle_changes = [self.cycle_changes[1], change]
        self.last_ck_int = time

    def memory_shift(self):
        """Move of the next ramp from the change in length of the last two ck_int cycles."""
        before, last = self.cycle_changes
        return self.params.memory_first * last + self.params.memory_second * before

    def _schedule_rise(self, ramp):
        p = self.params
        elapsed = crossing_delay(p, ramp.slope, self.vctrl + p.comp_offset)
        ramp.version += 1
        if not math.isfinite(elapsed):
            ramp.crossing = None
            return
        ramp.crossing = max(ramp.release + elapsed, self.now)
        self._push(ramp.crossing, RISE_CHECK, (ramp, ramp.version))

    def _recheck_rise(self):
        ramp = self.ramp
        if ramp is None or ramp.held or ramp.fired:
            return
        self._schedule_rise(ramp)

    def _rise_check(self, payload):
        ramp, version = payload
        if ramp is not self.ramp or version != ramp.version or ramp.fired:
            return
        p, t = self.params, self.now
        elapsed = t - ramp.release
        level = self.vctrl + p.comp_offset
        if ramp_level(p, ramp.slope, elapsed) < level - 1e-9:
            # vctrl rose since the crossing was predicted
            self._schedule_rise(ramp)
            return
        end = self._next_ck_int() + p.reset_onset
        if elapsed < p.comp_recovery or t > end - p.comp_fire_lead:
            ramp.crossing = None
            return
        local = ramp_slope_at(p, ramp.slope, elapsed)
        ramp.fired = True
        self._push(t + comparator_delay(p, local, level), RISE_FIRE)

    # hit detector

    def _hit_sample(self, hit, miss):
        self.hit = hit
        if miss != self.miss:
            self.miss_changes.append((self.now, miss))
            if len(self.miss_changes) > 32:
                del self.miss_changes[1:16]
        self.miss = miss

    # feedback edge and lock detector

    def _fb(self):
        p, t = self.params, self.now
        self.fb_rises.append(t)
        if len(self.fb_rises) > 16:
            del self.fb_rises[:8]
        self._push(t + p.pd_input_delay + p.pd_fb_skew, PD_FB)

        # late flop: clocked by ck_fb, samples ck_ref; the edge depends on the flop's state
        seen = t - (p.lock_edge_late if self.late_raw else p.lock_edge_late_set)
        self.late_raw = int(any(rise <= seen < rise + self.period / 2
                                for rise in self.ref_rises))

    def _early_sample(self, ref_time):
        # early flop: clocked by ck_ref, samples ck_fb, which stays high for half a period
        p = self.params
        edge = p.lock_edge_early if self.early_raw else p.lock_edge_early_set
        self.early_raw = int(any(ref_time - self.period / 2 < rise <= ref_time + edge
                                 for rise in self.fb_rises))

    def _finish_records(self, now):
        keep = []
        for record in self.pending_records:
            if record["time"] + self.period / 2 <= now:
                near = [rise - record["time"] for rise in self.fb_rises
                        if abs(rise - record["time"]) < self.period / 2]
                record["phase_error"] = min(near, key=abs) if near else None
            else:
                keep.append(record)
        self.pending_records = keep

    # phase detector

    def _pd_edge(self, which):
        p, t = self.params, self.now
        if not self.armed or t < self.reset_until:
            return
        if which == "ref" and self.ref_set is None:
            self.ref_set = t
            self.dn_from = self._pulse_start(t, p.pump_dn_dead, -1)
        elif which == "fb" and self.fb_set is None:
            self.fb_set = t
            self.up_from = self._pulse_start(t, p.pump_up_dead, +1)
        else:
            return
        if self.ref_set is not None and self.fb_set is not None:
            end = t + p.pd_reset_overlap
            self._push(end, PULSE_END)
            self.reset_until = end

    def _pulse_start(self, time, dead, sign):
        if dead >= 0:
            return time + dead
        # a pulse that moves more charge than its width: the excess lands at its start
        p, d = self.params, self.drive
        scale = d["code"] * (p.pump_low_band_ratio if d["band"] else 1.0)
        rate = p.pump_up_rate_per_code if sign > 0 else p.pump_dn_rate_per_code
        self.vctrl += sign * scale * rate * (-dead)
        return time

    def _pulse_end(self):
        self.up_from = self.dn_from = None
        self.ref_set = self.fb_set = None
        self._recheck_rise()

    def _disarm(self):
        self.armed = False
        self.up_from = self.dn_from = None
        self.ref_set = self.fb_set = None
        self.reset_until = -math.inf
        self._recheck_rise()

    # logic outputs

    def _apply_drive(self, drive):
        previous = self.drive
        self.drive = drive
        if previous is None:
            self.preset = drive["preset"]
            return
        if previous["pd_en"] and not drive["pd_en"]:
            self._disarm()
        if drive["preset"] != previous["preset"]:
            self.preset = drive["preset"]
            self._recheck_rise()
        if drive["code_chg"] and not previous["code_chg"]:
            self.ignore_next_sample = True


def _state_at(changes, time):
    state = 0
    for when, value in changes:
        if when <= time:
            state = value
        else:
            break
    return state


def checked_drive(drive):
    if not isinstance(drive, dict):
        raise ValueError("drive must be a dict")
    missing = [key for key in DRIVE_KEYS if key not in drive]
    if missing:
        raise ValueError(f"drive lacks {missing}")
    checked = {}
    for key in DRIVE_KEYS:
        value = drive[key]
        if isinstance(value, bool):
            value = int(value)
        elif not isinstance(value, int):
            try:
                value = int(value)
            except (TypeError, ValueError):
                raise ValueError(f"drive {key} = {drive[key]!r} is not a number") from None
        limit = 31 if key == "code" else 1
        if not 0 <= value <= limit:
            raise ValueError(f"drive {key} = {value} out of range")
        checked[key] = value
    return checked
