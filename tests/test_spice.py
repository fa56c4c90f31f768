import pytest

from xo32k.spice import ERROR, ROOT, SimulationError, render


def test_render_sets_a_parameter_and_resolves_includes():
    body = render("envelope_run.sp", code=9, amplitude=0.25)
    assert ".param code=9\n" in body
    assert ".param amplitude=0.25\n" in body
    assert f'.include "{ROOT / "bench" / "crystal.spice"}"' in body


def test_render_of_an_unknown_parameter_fails():
    with pytest.raises(SimulationError):
        render("core_op.sp", code=9, codes=3)


def test_render_fills_the_cosim_path():
    assert f'simulation="{ROOT}/build/cosim/xo_cal_cosim.so"' in render("model_search.sp")


def test_an_ignored_model_parameter_is_an_error():
    log = "Warning: Model issue on line 21 :\n  .model envelope xo_envelope mean_tau=0.01\nunrecognized parameter (mean_tau) - ignored\n"
    assert ERROR.search(log)


def test_the_kit_s_own_ignored_parameter_is_not():
    log = "Warning: Model issue on line 116 :\n  .model sky130_fd_pr__res_generic_m1 r tc1=3e-3\nunrecognized parameter (tref) - ignored\n"
    assert not ERROR.search(log)


def test_only_the_typical_corner_is_typical():
    from xo32k.spice import Corner

    assert Corner("tt", 1.8, 27, None, None, None).typical
    assert not Corner("tt", 1.8, 70, None, None, None).typical
    assert not Corner("ss_cold", 1.62, 0, None, None, None).typical
    assert not Corner("ff_hot", 1.98, 70, None, None, None).typical
