"""The aperture sweep's reading on synthetic decisions and waveforms with known answers."""

import numpy
import pytest

from bowtrim import aperture

VDD = 0.70
STEP = 0.25e-12
CM = 0.19
TIMING = {"driver_delay": 25e-12, "clock_start": 0.2e-9, "fall_phase": -40e-12, "rise_phase": 22e-12,
          "fall_clock_edge_s": 5e-12, "rise_clock_edge_s": 6e-12}
CLOCK_EDGE = 6e-12


def test_clean_flip_lies_between_the_last_early_and_first_late_points():
    delays = numpy.arange(-3, 9) * 1e-12
    decisions = [1] * 7 + [0] * 5
    assert aperture.flip_instant(delays, decisions, early=1) == pytest.approx(3.5e-12)


def test_falling_step_flip_and_unsorted_delays():
    delays = numpy.arange(-3, 9)[::-1] * 1e-12
    decisions = [1] * 5 + [0] * 7
    assert aperture.flip_instant(delays, decisions, early=0) == pytest.approx(3.5e-12)


def test_dither_within_the_limit_is_read_by_the_count():
    delays = numpy.arange(0, 10) * 0.5e-12
    decisions = [1, 1, 1, 1, 0, 1, 0, 0, 0, 0]
    assert aperture.flip_instant(delays, decisions, early=1) == pytest.approx(2.25e-12)


def test_dither_beyond_the_limit_raises():
    delays = numpy.arange(0, 12) * 0.5e-12
    decisions = [1, 1, 0, 1, 1, 0, 1, 1, 0, 0, 0, 0]
    with pytest.raises(aperture.ApertureError, match="back and forth"):
        aperture.flip_instant(delays, decisions, early=1)


@pytest.mark.parametrize("decisions", [[1] * 8, [0] * 8])
def test_a_sweep_that_never_flips_raises(decisions):
    with pytest.raises(aperture.ApertureError, match="never flips"):
        aperture.flip_instant(numpy.arange(8) * 1e-12, decisions, early=1)


def test_a_sweep_that_does_not_bracket_the_flip_raises():
    with pytest.raises(aperture.ApertureError, match="bracket"):
        aperture.flip_instant(numpy.arange(6) * 1e-12, [0, 1, 1, 0, 0, 0], early=1)


def test_bad_decisions_raise():
    with pytest.raises(aperture.ApertureError):
        aperture.flip_instant([0.0, 1e-12], [1, 2], early=1)
    with pytest.raises(aperture.ApertureError):
        aperture.flip_instant([0.0], [1], early=1)


def test_schedule_gives_each_slot_a_period_and_keeps_steps_inside_it():
    slots = aperture.schedule(TIMING)
    assert len(slots) == 4 * aperture.SWEEP_POINTS
    assert [slot["slicer"] for slot in slots] == ["fall"] * (2 * aperture.SWEEP_POINTS) + ["rise"] * (2 * aperture.SWEEP_POINTS)
    assert numpy.all(numpy.diff([slot["decide"] for slot in slots]) >= aperture.PERIOD * 0.99)
    times = [time for time, _ in aperture.data_points(slots)]
    assert numpy.all(numpy.diff(times) > 0)

    # the rising sweep goes early to late, the falling sweep late to early
    fall = [slot for slot in slots if slot["slicer"] == "fall"]
    offsets = numpy.array([slot["step"] - slot["decide"] for slot in fall])
    half = aperture.SWEEP_POINTS
    assert numpy.all(numpy.diff(offsets[:half]) > 0) and numpy.all(numpy.diff(offsets[half:]) < 0)
    assert all(slot["after"] == 1 for slot in fall[:half]) and all(slot["after"] == -1 for slot in fall[half:])


def ramp(time, points):
    return numpy.interp(time, [point[0] for point in points], [point[1] for point in points])


def synthetic(sampling_delay, offset=0.0, memory=0.0, plan=None, arrival_error=0.0):
    """Waveforms of two model slicers that sample the input a fixed time after their own clock falls.

    sampling_delay is one time for both slicers or a dict by slicer. Each decides on the input at
    that instant plus its offset plus memory times its previous decision (+1 or -1), both in volts.
    The steps reach the slicer input arrival_error later than the timing run predicts.
    """
    delays = sampling_delay if isinstance(sampling_delay, dict) else {"fall": sampling_delay, "rise": sampling_delay}
    slots = aperture.schedule(TIMING, plan)
    stop = max(slot["decide"] for slot in slots) + aperture.PERIOD
    time = numpy.arange(0, stop, STEP)

    # ck falls at the fall slicer's decisions and rises, as ckb falls, at the rise slicer's
    first = TIMING["clock_start"]
    clock = [(0.0, VDD)]
    falls = first + TIMING["fall_phase"] + aperture.PERIOD * numpy.arange(1, int(stop / aperture.PERIOD) + 1)
    rises = first + TIMING["rise_phase"] + aperture.PERIOD * numpy.arange(1, int(stop / aperture.PERIOD) + 1)
    for when, high in sorted([(when, False) for when in falls] + [(when, True) for when in rises]):
        clock += [(when - CLOCK_EDGE / 2, 0.0 if high else VDD), (when + CLOCK_EDGE / 2, VDD if high else 0.0)]
    clock_wave = ramp(time, clock)

    # the source steps reach the slicer input one driver delay later
    points = [(when + TIMING["driver_delay"] + arrival_error, level) for when, level in aperture.data_points(slots)]
    differential = 2 * aperture.LEVEL * ramp(time, points)
    data = {"time": time, "v(ck)": clock_wave, "v(ckb)": VDD - clock_wave,
            "v(slicep)": CM + differential / 2, "v(slicen)": CM - differential / 2}

    # decisions, each held from its clock-to-q until the slicer's next one
    for name, output in (("fall", "v(qf)"), ("rise", "v(qr)")):
        levels = [(0.0, 0.0)]
        previous = 1
        for slot in (slot for slot in slots if slot["slicer"] == name):
            sampled = numpy.interp(slot["decide"] + delays[name], time, differential)
            decision = int(sampled + offset + memory * previous > 0)
            previous = 1 if decision else -1
            change = slot["decide"] + 30e-12
            levels += [(change, levels[-1][1]), (change + 2e-12, VDD * decision)]
        data[output] = ramp(time, levels)
    return data, slots


def full_sweep(sampling_delay, **options):
    data, slots = synthetic(sampling_delay, **options)
    return aperture.figures(aperture.read_sweeps(data, VDD, slots), TIMING)


def two_passes(sampling_delay, **options):
    """Coarse pass, then the fine pass that the coarse decisions place, as slicer_aperture runs them."""
    data, slots = synthetic(sampling_delay, plan=aperture.coarse_plan(), **options)
    plan = aperture.fine_plan(slots, aperture.read_sweeps(data, VDD, slots))
    data, slots = synthetic(sampling_delay, plan=plan, **options)
    return aperture.figures(aperture.read_sweeps(data, VDD, slots), TIMING), plan


def test_model_slicer_sampling_instant_is_recovered():
    result = full_sweep(3.2e-12)
    assert result["fall_s"] == pytest.approx(3.2e-12, abs=0.3e-12)
    assert result["rise_s"] == pytest.approx(3.2e-12, abs=0.3e-12)


@pytest.mark.parametrize("fall, rise", [(5.33e-12, 4.01e-12), (4.01e-12, 5.33e-12)])
def test_unequal_slicers_each_on_its_own_clock(fall, rise):
    result, _ = two_passes({"fall": fall, "rise": rise})
    assert result["fall_s"] == pytest.approx(fall, abs=0.3e-12)
    assert result["rise_s"] == pytest.approx(rise, abs=0.3e-12)


def test_swapped_clocks_fail():
    data, slots = synthetic({"fall": 5.33e-12, "rise": 4.01e-12})
    data["v(ck)"], data["v(ckb)"] = data["v(ckb)"], data["v(ck)"]
    with pytest.raises(aperture.ApertureError):
        aperture.figures(aperture.read_sweeps(data, VDD, slots), TIMING)


@pytest.mark.parametrize("delays", [{"fall": 5.33e-12, "rise": 4.01e-12}, {"fall": 2.2e-12, "rise": 6.7e-12}])
@pytest.mark.parametrize("arrival_error", [0.0, -3.3e-12, 2.1e-12])
def test_two_passes_give_the_full_sweeps_instants(delays, arrival_error):
    # The steps arrive off their prediction, as in the lane's decks, so the fine pass must be placed
    # by the source offsets of the coarse slots, not by their measured delays.
    options = {"offset": 12e-3, "memory": 25e-3, "arrival_error": arrival_error}
    full = full_sweep(delays, **options)
    reduced, plan = two_passes(delays, **options)
    for name in ("fall", "rise"):
        assert reduced[f"{name}_s"] == pytest.approx(full[f"{name}_s"], abs=0.1e-12)
        assert reduced[f"{name}_split_s"] == pytest.approx(full[f"{name}_split_s"], abs=0.1e-12)
        assert reduced[f"{name}_s"] == pytest.approx(delays[name], abs=0.3e-12)
    assert all(len(offsets) <= 11 for offsets in plan.values())


def test_the_two_passes_cost_under_two_thirds_of_the_full_sweep():
    coarse = aperture.schedule(TIMING, aperture.coarse_plan())
    fine = aperture.schedule(TIMING, {key: numpy.arange(11) * aperture.SWEEP_STEP for key in aperture.SWEEPS})
    full = aperture.schedule(TIMING)
    cycles = [aperture.FIRST_CYCLE + len(slots) for slots in (coarse, fine, full)]
    assert cycles[0] + cycles[1] < 0.65 * cycles[2]


def test_offset_and_memory_cancel_between_the_two_sweeps():
    result = full_sweep(2.0e-12, offset=12e-3, memory=25e-3)
    assert result["fall_s"] == pytest.approx(2.0e-12, abs=0.3e-12)
    assert result["rise_s"] == pytest.approx(2.0e-12, abs=0.3e-12)

    # each flip moves by (offset + memory) over the step's slope at the source
    slope = 4 * aperture.LEVEL / aperture.DATA_EDGE
    assert result["fall_split_s"] == pytest.approx(37e-3 / slope, abs=0.3e-12)


def test_memory_larger_than_the_step_fails_loudly():
    data, slots = synthetic(2.0e-12, memory=3 * aperture.LEVEL)
    with pytest.raises(aperture.ApertureError):
        aperture.figures(aperture.read_sweeps(data, VDD, slots), TIMING)
    with pytest.raises(aperture.ApertureError):
        two_passes(2.0e-12, memory=3 * aperture.LEVEL)


def test_a_slicer_that_samples_outside_the_sweep_fails_loudly():
    data, slots = synthetic(25e-12)
    with pytest.raises(aperture.ApertureError):
        aperture.figures(aperture.read_sweeps(data, VDD, slots), TIMING)
    with pytest.raises(aperture.ApertureError):
        two_passes(25e-12)


def test_missing_sweep_fails():
    data, slots = synthetic(3e-12)
    sweeps = aperture.read_sweeps(data, VDD, slots)
    del sweeps[("rise", "fall")]
    with pytest.raises(aperture.ApertureError, match="no decisions"):
        aperture.figures(sweeps, TIMING)


# fine points from the coarse pass

def test_fine_points_cover_a_clean_coarse_flip_with_spares_each_side():
    offsets = aperture.coarse_offsets()
    decisions = (offsets < 5e-12).astype(int)
    fine = aperture.fine_offsets(offsets, decisions, early=1)
    assert fine * 1e12 == pytest.approx(numpy.arange(2.5, 7.6, 0.5))

    # A coarse decision next to the flip can go the other way in the fine deck, so the fine points
    # reach the dither limit past both coarse neighbours of the flip.
    assert fine[0] <= 4e-12 - aperture.DITHER_LIMIT + 1e-15
    assert fine[-1] >= 6e-12 + aperture.DITHER_LIMIT - 1e-15


def test_fine_points_of_a_falling_sweep_in_its_own_order():
    offsets = aperture.coarse_offsets()[::-1]
    decisions = (offsets > 5e-12).astype(int)
    fine = aperture.fine_offsets(offsets, decisions, early=0)
    assert fine * 1e12 == pytest.approx(numpy.arange(2.5, 7.6, 0.5))


def test_fine_points_keep_a_coarse_dither_whole():
    offsets = aperture.coarse_offsets()
    decisions = [1, 1, 1, 1, 0, 1, 0, 0, 0, 0, 0]
    fine = aperture.fine_offsets(offsets, decisions, early=1)
    assert fine[0] == pytest.approx(0.5e-12) and fine[-1] == pytest.approx(9.5e-12)
    assert numpy.diff(fine) == pytest.approx(aperture.SWEEP_STEP)


@pytest.mark.parametrize("flip, first, last", [(-3e-12, -5.5e-12, -0.5e-12), (15e-12, 12.5e-12, 17.5e-12)])
def test_fine_points_at_an_end_of_the_range(flip, first, last):
    offsets = aperture.coarse_offsets()
    fine = aperture.fine_offsets(offsets, (offsets < flip).astype(int), early=1)
    assert fine[0] == pytest.approx(first) and fine[-1] == pytest.approx(last)


@pytest.mark.parametrize("decisions", [[1] * 11, [0] * 11, [0] * 5 + [1] * 6])
def test_a_coarse_pass_without_a_bracketed_flip_fails(decisions):
    with pytest.raises(aperture.ApertureError):
        aperture.fine_offsets(aperture.coarse_offsets(), decisions, early=1)


def test_a_plan_without_every_sweep_fails():
    plan = aperture.coarse_plan()
    del plan[("fall", "rise")]
    with pytest.raises(aperture.ApertureError, match="fewer than two"):
        aperture.schedule(TIMING, plan)
