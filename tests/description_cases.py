from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases" / "descriptions"


def case(name):
    return CASES / f"{name}.yaml"


def assert_refused(error, source, key, reason):
    message = str(error.value)
    assert message.startswith(f"{source}: {key}: "), message
    assert reason in message, message
    assert error.value.key == key


def written(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


def empty(folder):
    return not folder.exists() or list(folder.iterdir()) == []
