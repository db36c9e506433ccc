"""Interactive ngspice run, driven through its pipe mode."""

import re
import subprocess
import threading
import queue


class SimulationError(RuntimeError):
    pass


PROMPT = re.compile(r"^(ngspice \d+ -> )+")
ERROR = re.compile(r"^\s*(Error|ERROR)\b|^\s*doAnalyses: (TRAN|Tran|Timestep)|timestep too small|singular matrix", re.I)


class Session:
    """ngspice in pipe mode. Each command waits for its own end marker."""

    def __init__(self, deck, log_path, timeout=1200):
        self.timeout = timeout
        self.count = 0
        self.started = False
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-n", "-p", str(deck)],
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )
        self.lines = queue.Queue()
        self.reader = threading.Thread(target=self._pump, daemon=True)
        self.reader.start()
        self.command("set num_threads=1")

    def _pump(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, text, allow_errors=False):
        """Send one command and return its output lines."""
        self.count += 1
        marker = f"@@done{self.count}@@"
        self.log.write(f"> {text}\n")
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise SimulationError(f"ngspice has exited before '{text}'") from error
        output = []
        while True:
            try:
                line = self.lines.get(timeout=self.timeout)
            except queue.Empty as error:
                raise SimulationError(f"ngspice gave no answer to '{text}' in {self.timeout} s") from error
            if line is None:
                raise SimulationError(f"ngspice exited during '{text}'")
            self.log.write(line)
            stripped = PROMPT.sub("", line.rstrip("\n"))
            if stripped.strip() == marker:
                break
            output.append(stripped)
        self.log.flush()
        if not allow_errors:
            errors = [line for line in output if ERROR.search(line)]
            if errors:
                raise SimulationError(f"'{text}': {errors[0].strip()}")
        return output

    def run_until(self, when, tran):
        """Start the transient (tran, such as "tran 0.1n 20u") or resume it, and stop at a time."""
        self.command("delete all")
        self.command(f"stop when time > {when:.6e}")
        output = self.command("resume" if self.started else tran)
        self.started = True
        if any("tran simulation interrupted" in line or "simulation interrupted" in line for line in output):
            return output
        raise SimulationError(f"the transient did not stop at {when:.4g} s")

    def close(self):
        try:
            if self.process.poll() is None:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
