"""Checks and figures of the cocotb cases, one JSON line each, read back by the logic bench."""

import json
import os
from pathlib import Path


class Record:
    def __init__(self, case):
        given = os.environ.get("LOGIC_RESULTS")
        if not given:
            raise RuntimeError("LOGIC_RESULTS names no results file")
        self.path = Path(given)
        self.case = case
        self.failed = []

    def _write(self, entry):
        with open(self.path, "a") as stream:
            stream.write(json.dumps({"case": self.case} | entry) + "\n")

    def check(self, name, ok, detail=""):
        ok = bool(ok)
        self._write({"check": name, "ok": ok, "detail": str(detail)})
        if not ok:
            self.failed.append(f"{name}: {detail}")
        return ok

    def figure(self, name, value):
        self._write({"figure": name, "value": float(value)})

    def done(self):
        self._write({"done": True})
        if self.failed:
            raise AssertionError("; ".join(self.failed))
