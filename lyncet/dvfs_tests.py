"""DVFS sequence, run by cocotb around lyncet_ctrl"""

import copy
import json
import os
from dataclasses import replace

import cocotb

from . import calibrate, dvfs_bench, loop_bench
from .logic_tests import Harness, Record, calibrate_and_close

HALF = calibrate.HALF
RATIOS = range(calibrate.RATIO_LOW, calibrate.RATIO_HIGH + 1)


def walk_bound(steps):
    """Reference cycles that a walk of so many steps and the lock after it may take."""
    return calibrate.WALK_CYCLES * (steps + 2) + (calibrate.LOCK_WINDOWS + 4) * calibrate.LOCK_WINDOW + 8


class Recorder:
    """Every half cycle of the sequence, each ratio step, and a continuation of the loop after each step.

    A step's continuation starts from the loop's state where the step's own window ends, at the next step or at
    lock, and runs with the locked pins of the step's ratio, so the step's relock is measured as if the loop had
    been left alone, as the loop bench measures it.
    """

    def __init__(self):
        self.on = False
        self.halves = {name: [] for name in dvfs_bench.HALF_COLUMNS}
        self.ref_edges, self.fb_edges = [], []
        self.steps = []
        self.open_step = None
        self.present = None
        self.state_before = None
        self.controls_before = None

    def __call__(self, harness, controls, seen):
        if not self.on:
            return
        dut = harness.dut
        start = harness.half_index * HALF
        rising = harness.half_index % 2 == 0

        # close the open step where the next one starts, from the state ahead of this half
        if rising:
            present = int(dut.ratio.value)
            if self.present is not None and present != self.present:
                if self.open_step is not None:
                    self.close(self.state_before, self.controls_before, start, harness)
                self.open_step = {"start_s": start, "from_ratio": self.present, "to_ratio": present}
            self.present = present

        # keep the half's figures and edges
        halves = self.halves
        halves["time_s"].append(start)
        halves["frequency_hz"].append(seen.ring_cycles / HALF)
        halves["peak_hz"].append(seen.peak_hz)
        halves["vi_v"].append(seen.vi)
        halves["vp_v"].append(seen.vp)
        halves["band"].append(controls.band)
        halves["ratio"].append(self.present)
        halves["locked"].append(int(dut.locked.value))
        halves["refused"].append(int(dut.refused.value))
        self.ref_edges += seen.ref_edges
        self.fb_edges += seen.fb_edges
        self.state_before = replace(harness.pins.loop.state)
        self.controls_before = controls

    def close(self, state, controls, end, harness):
        """End the open step at end and run its continuation from state with the locked pins."""
        if controls.force or controls.kick or controls.hold or not controls.enable:
            raise RuntimeError(f"the pins at {end * 1e6:.3f} us are not the locked pins of a ratio: {controls}")
        shadow = copy.copy(harness.pins.loop)
        shadow.state = replace(state)
        seen = shadow.advance(loop_bench.RUN_AFTER_S, controls)
        self.open_step.update(end_s=end, continuation_ref_edges=seen.ref_edges,
                              continuation_fb_edges=seen.fb_edges, continuation_vi_v=seen.vi)
        self.steps.append(self.open_step)
        self.open_step = None

    def close_now(self, harness):
        self.close(harness.pins.loop.state, harness.last, harness.half_index * HALF, harness)

    def as_dict(self):
        return {"halves": self.halves, "ref_edges": self.ref_edges, "fb_edges": self.fb_edges, "steps": self.steps}


def at_ratio_and_locked(ratio):
    return lambda harness: int(harness.dut.ratio.value) == ratio and bool(int(harness.dut.locked.value))


async def walk_and_lock(harness, record, ratio, steps):
    """Request a ratio and run until the controller has walked there and declared lock; the request's time."""
    await harness.request(ratio)
    requested = harness.half_index * HALF
    bound = walk_bound(steps)
    got = await harness.run(bound, until=at_ratio_and_locked(ratio))
    record.check(f"walk to {ratio} and lock", got, f"{'within' if got else 'not within'} {bound} cycles")
    if not got:
        raise RuntimeError(f"the controller did not reach and lock at ratio {ratio} within {bound} cycles")
    return requested, harness.half_index * HALF


async def sequence(dut, record):
    parameters = dvfs_bench.read_parameters(os.environ["LYNCET_PARAMETERS"])
    harness = Harness(dut, parameters)
    await harness.reset()

    # calibrate every ratio and close the loop at the lowest
    table, _ = await calibrate_and_close(harness, record, RATIOS)
    if table is None:
        raise RuntimeError("calibration did not end")
    record.figures["table"] = table.rows()
    valid = not table.failed and not int(dut.cal_fail.value)
    record.check("every ratio valid", valid, " ".join(f"{row}" for row in table.rows()))
    if not valid:
        raise RuntimeError("calibration marks a ratio invalid, so the walk cannot cross it")

    # walk up to 800 MHz and lock there, before the sequence
    await walk_and_lock(harness, record, calibrate.RATIO_HIGH, calibrate.RATIO_HIGH - int(dut.ratio.value))
    recorder = Recorder()
    harness.observers.append(recorder)
    recorder.on = True
    events = {"locked_high_s": harness.half_index * HALF}
    await harness.run(dvfs_bench.LEAD_CYCLES)

    # down to 400 MHz and back up to 800 MHz
    steps = calibrate.RATIO_HIGH - calibrate.RATIO_LOW
    events["down_request_s"], events["down_locked_s"] = await walk_and_lock(harness, record, calibrate.RATIO_LOW,
                                                                            steps)
    recorder.close_now(harness)
    events["up_request_s"], events["up_locked_s"] = await walk_and_lock(harness, record, calibrate.RATIO_HIGH,
                                                                        steps)
    recorder.close_now(harness)

    # a ratio beyond the range, which the controller must refuse while the loop holds lock
    await harness.request(dvfs_bench.REFUSED_RATIO)
    events["refused_request_s"] = harness.half_index * HALF
    await harness.run(dvfs_bench.REFUSED_CYCLES)
    events["end_s"] = harness.half_index * HALF
    record.figures.update(events)
    record.figures.update(recorder.as_dict())


@cocotb.test()
async def dvfs_sequence(dut):
    record = Record("dvfs")
    try:
        await sequence(dut, record)
        record.figures["complete"] = True
    except Exception as error:
        record.check("sequence ran to its end", False, f"{type(error).__name__}: {error}")
        record.figures["complete"] = False
        raise
    finally:
        with open(os.environ["LYNCET_RESULTS"], "w") as out:
            json.dump(record.as_dict(), out)
