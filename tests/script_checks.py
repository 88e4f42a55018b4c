"""Helpers shared by the tests of the measurement scripts: read what a script printed."""


def figures(done, must_pass=False):
    """{name: value} of the script's 'name = number' lines (and its exit 0 where must_pass)."""
    if must_pass:
        assert done.returncode == 0, done.stderr
    values = {}
    for line in done.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            values[name] = float(value)
    return values


def failed(done):
    """A missing or garbled input: non-zero exit, no figure, the reason on stderr."""
    assert done.returncode != 0
    assert done.stdout == ""
    assert "cannot measure" in done.stderr
    return done.stderr
