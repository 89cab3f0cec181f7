from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases" / "descriptions"


def case(name):
    return CASES / f"{name}.yaml"


def assert_refused(error, source, key, reason):
    message = str(error.value)
    assert message.startswith(f"{source}: {key}: "), message
    assert reason in message, message
    assert error.value.key == key
