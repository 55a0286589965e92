import os
import sys
import time

from monitor_adc import follow


def command(log, exit_code):
    """A command that writes two progress lines to its log, a second apart."""
    script = f"""
import pathlib, sys, time
log = pathlib.Path({str(log)!r})
log.parent.mkdir(parents=True, exist_ok=True)
with open(log, "w") as stream:
    stream.write("Circuit: convert\\nsimulated 20 us of 272 us\\n")
    stream.flush()
    time.sleep(1)
    print("command done", flush=True)
    stream.write("simulated 40 us of 272 us\\nsimulated 60")
sys.exit({exit_code})
"""
    return [sys.executable, "-c", script]


def test_progress_printed_while_running(tmp_path, capfd):
    log = tmp_path / "spec" / "tt_vin_0.55" / "run.log"
    code = follow.main(["--every", "0.1", str(tmp_path / "spec" / "*" / "run.log"), *command(log, 3)])
    assert code == 3
    assert capfd.readouterr().out.splitlines() == [
        "tt_vin_0.55: simulated 20 us of 272 us",
        "command done",
        "tt_vin_0.55: simulated 40 us of 272 us",
    ]


def test_log_of_an_earlier_run_skipped(tmp_path, capfd):
    old = tmp_path / "spec" / "tt_vin_0.1" / "run.log"
    old.parent.mkdir(parents=True)
    old.write_text("simulated 260 us of 272 us\n")
    hour_ago = time.time() - 3600
    os.utime(old, (hour_ago, hour_ago))

    new = tmp_path / "spec" / "tt_vin_0.55" / "run.log"
    assert follow.main(["--every", "0.1", str(tmp_path / "spec" / "*" / "run.log"), *command(new, 0)]) == 0
    assert "260 us" not in capfd.readouterr().out
