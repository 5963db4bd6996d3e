# ----------------------------------------------------------------------------
# test_setup.py  system package set-up and its place in make
# ----------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "install-system"
SYSTEM = ("bash", "env", "chmod")

APT_GET = """#!/bin/sh
echo "apt-get $*" >> {log}
[ "$1" = install ] || exit 0
for package in "$@"; do
    case $package in
        {skip}) ;;
        python3-venv) printf '#!/bin/sh\\nexit 0\\n' > {bin}/python3 ;;
        *) printf '#!/bin/sh\\n' > {bin}/$package && chmod +x {bin}/$package ;;
    esac
done
"""

def executable(path, text):
    path.write_text(text)
    path.chmod(0o755)


class Machine:
    """A PATH of fakes in tmp_path with only bash, env and chmod linked in."""

    def __init__(self, tmp_path):
        self.bin    = tmp_path / "bin"
        self.system = tmp_path / "system"
        self.log    = tmp_path / "calls"
        self.bin.mkdir()
        self.system.mkdir()
        self.log.touch()

        # Real tools
        # Link single tools rather than add /usr/bin so that no real ngspice,
        # magic, apt-get or sudo on the machine can answer in place of a fake.
        for name in SYSTEM:
            found = shutil.which(name)
            assert found, f"{name} is not on PATH"
            (self.system / name).symlink_to(found)

        # Fakes
        self.uid(0)
        self.apt_get()
        self.python(works=True)

    def commands(self, *names):
        for name in names:
            executable(self.bin / name, "#!/bin/sh\n")

    def python(self, works):
        executable(self.bin / "python3", f"#!/bin/sh\nexit {0 if works else 1}\n")

    def uid(self, number):
        executable(self.bin / "id", f"#!/bin/sh\necho {number}\n")

    def apt_get(self, fails=False, keep=()):
        if fails:
            executable(self.bin / "apt-get", f'#!/bin/sh\necho "apt-get $*" >> {self.log}\nexit 100\n')
        else:
            executable(self.bin / "apt-get", APT_GET.format(log=self.log, bin=self.bin, skip="|".join(["-*", "install", *keep])))

    def sudo(self):
        executable(self.bin / "sudo", f'#!/bin/sh\necho "sudo $*" >> {self.log}\nexec env "$@"\n')

    def calls(self):
        return self.log.read_text().splitlines()

    def run(self):
        environment = {"PATH": f"{self.bin}:{self.system}", "PYTHON": str(self.bin / "python3")}
        return subprocess.run([str(SCRIPT)], env=environment, capture_output=True, text=True, timeout=60)


@pytest.fixture
def machine(tmp_path):
    return Machine(tmp_path)


# ----------------------------------------------------------------------------
# install-system
# ----------------------------------------------------------------------------
def test_nothing_missing_installs_nothing(machine):
    machine.commands("make", "ngspice", "magic")
    done = machine.run()
    assert done.returncode == 0, done.stderr
    assert done.stdout == ""
    assert machine.calls() == []


def test_missing_ngspice_and_venv_install_exactly_those(machine):
    machine.commands("make", "magic")
    machine.python(works=False)
    done = machine.run()
    assert done.returncode == 0, done.stderr
    assert done.stdout == "install-system: installing ngspice python3-venv\n"
    assert machine.calls() == [
        "apt-get update -qq",
        "apt-get install -y -qq ngspice python3-venv",
    ]


def test_apt_get_failing_fails(machine):
    machine.commands("make", "magic")
    machine.apt_get(fails=True)
    done = machine.run()
    assert done.returncode != 0
    assert machine.calls() == ["apt-get update -qq"]


def test_install_that_leaves_a_command_missing_names_it(machine):
    machine.commands("make")
    machine.apt_get(keep=["magic"])
    done = machine.run()
    assert done.returncode != 0
    assert done.stderr.splitlines()[-1] == "install-system: still missing after apt-get: magic"


def test_not_root_goes_through_sudo(machine):
    machine.commands("make", "ngspice")
    machine.uid(1000)
    machine.sudo()
    done = machine.run()
    assert done.returncode == 0, done.stderr
    assert machine.calls() == [
        "sudo apt-get update -qq",
        "apt-get update -qq",
        "sudo DEBIAN_FRONTEND=noninteractive apt-get install -y -qq magic",
        "apt-get install -y -qq magic",
    ]


def test_not_root_without_sudo_names_the_packages(machine):
    machine.commands("make")
    machine.uid(1000)
    machine.python(works=False)
    done = machine.run()
    assert done.returncode != 0
    assert done.stderr == "install-system: not root and no sudo, install ngspice magic python3-venv as root\n"
    assert machine.calls() == []


# ----------------------------------------------------------------------------
# Makefile
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("target", ["sample", "test"])
def test_make_runs_the_script_before_the_venv(target):
    make = shutil.which("make")
    assert make, "make is not on PATH"

    # Force every step with -B so that an existing .venv still shows its
    # commands. With -n make prints them and runs nothing.
    done = subprocess.run([make, "-n", "-B", target], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    lines  = done.stdout.splitlines()
    script = [n for n, line in enumerate(lines) if "scripts/install-system" in line]
    venv   = [n for n, line in enumerate(lines) if " -m venv " in line]
    assert len(script) == 1 and len(venv) == 1, done.stdout
    assert script[0] < venv[0]
