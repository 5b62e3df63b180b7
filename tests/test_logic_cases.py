import importlib.util
import pathlib

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def generator():
    spec = importlib.util.spec_from_file_location("logic_core_parameters", CASES / "logic_core_parameters.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_parameter_files_match_their_generator():
    module = generator()
    for name, offsets_mv in module.OFFSETS_MV.items():
        lines = module.parameters(offsets_mv).lines()
        assert (CASES / name).read_text().splitlines() == lines


def test_thresholds_are_linear_in_the_code():
    module = generator()
    parameters = module.parameters(module.OFFSETS_MV["logic_core.par"])
    for comparator, offset_mv in enumerate(module.OFFSETS_MV["logic_core.par"]):
        assert abs(parameters.threshold(comparator, 0) * 1e3 - offset_mv) < 1e-9
        assert abs(parameters.threshold(comparator, 10) * 1e3 - offset_mv - 10 * module.STEP_MV) < 1e-9
