"""One ngspice process in pipe mode, fed a group of commands at a time."""

import os
import shutil
import subprocess
from pathlib import Path

from pavdrive import kit
from pavdrive.simulate import LOG_PROBLEMS, SimulationError

TICKS = os.sysconf("SC_CLK_TCK")


class Session:
    """ngspice -p on one deck in folder; its output goes to session.log.

    Each command group ends with an echo of a marker, so the reply is everything up to that
    line. A reply that shows an error, or a process that ends, fails the group.
    """

    def __init__(self, folder, deck):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        kit.write_spiceinit(self.folder)
        if shutil.which("ngspice") is None:
            raise SimulationError("ngspice is not installed")
        self.log = open(self.folder / "session.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(Path(deck).resolve())], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, errors="replace")
        self.count = 0
        self.seconds = None
        self.last_cpu = 0.0
        self.command([])

    def cpu(self):
        """CPU seconds of the process so far."""
        if self.seconds is not None:
            return self.seconds
        try:
            fields = (Path("/proc") / str(self.process.pid) / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            raise SimulationError(f"ngspice in {self.folder} is gone") from None
        self.last_cpu = (int(fields[11]) + int(fields[12])) / TICKS
        return self.last_cpu

    def command(self, lines):
        if self.seconds is not None or self.process.stdin.closed:
            raise SimulationError(f"ngspice in {self.folder} has ended")
        self.count += 1
        marker = f"end of group {self.count}"
        text = "".join(f"{line}\n" for line in lines) + f"echo {marker}\n"
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice in {self.folder} has ended, see {self.log.name}") from None
        reply = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(reply))
                self.log.flush()
                self.process.stdin.close()
                raise SimulationError(f"ngspice in {self.folder} ended during a run, see {self.log.name}")
            if line.strip() == marker:
                break
            reply.append(line)
        reply = "".join(reply)
        self.log.write(text + reply)
        self.log.flush()
        problems = [line for line in reply.splitlines() if LOG_PROBLEMS.search(line)]
        if problems:
            raise SimulationError(f"ngspice failed ({problems[0].strip()}), see {self.log.name}")
        return reply

    def close(self):
        """Quit, and keep the process's whole CPU time."""
        if self.seconds is not None:
            return self.seconds
        try:
            if not self.process.stdin.closed:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.stdout.read()
        try:
            _, status, usage = os.wait4(self.process.pid, 0)
            self.process.returncode = os.waitstatus_to_exitcode(status)
            self.seconds = usage.ru_utime + usage.ru_stime
        except ChildProcessError:
            # already reaped, so the last reading stands
            self.process.wait()
            self.seconds = self.last_cpu
        self.log.close()
        return self.seconds

    def __enter__(self):
        return self

    def __exit__(self, *_):
        if self.seconds is None:
            self.process.kill()
            self.close()
