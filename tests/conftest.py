import pytest

from measure.__main__ import main


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        if "=" in line:
            name, _, value = line.partition("=")
            figures[name.strip()] = float(value)
    return figures


@pytest.fixture
def run(capsys):
    def run(bench, path):
        code = main([bench, str(path)])
        out, err = capsys.readouterr()
        return code, parse(out), out, err
    return run
