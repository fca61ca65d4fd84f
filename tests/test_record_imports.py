import subprocess
import sys


def test_record_loads_no_generator_or_primitive():
    probe = ("import sys, coincidencetiler.record; "
             "print(' '.join(m for m in sys.modules if m.startswith(('coincidencetiler.devices', "
             "'coincidencetiler.primitives'))))")
    done = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == []


def test_devices_enter_their_generators_in_the_record():
    probe = ("import coincidencetiler.devices, coincidencetiler.record as r; "
             "print(' '.join(sorted(r.GENERATORS)))")
    done = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["mim", "nfet", "pfet"]
