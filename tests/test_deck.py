from bench import deck

GOOD = """divider
r1 a b 1k
r2 b 0 1k
v1 a 0 1
.control
op
print v(b)
.endc
.end
"""


def test_finish_returns_the_log(tmp_path):
    log, process = deck.start(str(tmp_path / "good"), GOOD)
    text = deck.finish("good", str(tmp_path / "good"), log, process)
    assert text is not None and "v(b) = 5" in text


def test_finish_refuses_a_failed_run(tmp_path, capsys):
    log, process = deck.start(str(tmp_path / "bad"), GOOD.replace("r2 b 0 1k", "r2 b 0 1k\nxmissing b 0 nocell"))
    assert deck.finish("bad", str(tmp_path / "bad"), log, process) is None
    assert "bad: ngspice failed" in capsys.readouterr().err
