import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("generate", ROOT / "benches" / "generate.py")
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)


def evaluate(expression, **nodes):
    for name, value in nodes.items():
        expression = expression.replace(f"v({name})", repr(value))
    return eval(expression)


def test_each_lift_is_held_only_in_its_own_state():
    lines = generate.stability()
    starts = [index for index, line in enumerate(lines) if line.startswith("alterparam clock_level")]
    assert len(starts) == 2
    for start, level in zip(starts, (0, 1)):
        block = lines[start:start + 3 + len(generate.LIFTED_GATES)]
        for gate, _, state in generate.LIFTED_GATES:
            assert f"alter rlift_{gate} = {1 if state == level else 1e12:g}" in block


def test_swing_servo_reaches_the_swing():
    swing = 0.4
    for out_dm in (0.3, 0.4, 0.5):
        set_dm = -evaluate(generate.SWING_SET_DM, swing=swing, fbp=0.6 + out_dm / 2, fbn=0.6 - out_dm / 2)
        residual = (out_dm + set_dm) / 2
        assert (residual > 0) == (out_dm > swing) or abs(out_dm - swing) < 1e-12


def test_summing_servo_keeps_the_dc_loop_negative():
    def summing_difference(out_dm):
        set_dm = -evaluate(generate.SWING_SET_DM, swing=0.0, fbp=0.6 + out_dm / 2, fbn=0.6 - out_dm / 2)
        return (out_dm + set_dm) / 2

    assert summing_difference(0.01) > summing_difference(0.0)
