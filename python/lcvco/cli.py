"""Trim command line"""

from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
from typing import Callable, Dict, List, Optional

from lcvco.reading import parse_number
from lcvco.trim import CODE_MAX, CODE_MIN, TrimResult, trim

PROG = "lcvco-trim"
EXIT_ERROR = 2
_CODE = re.compile(r"[0-9]+")

Reader = Callable[[int], float]


class CliError(Exception):
    """A usage, file or command error; reported on one line with exit status 2."""


class _Parser(argparse.ArgumentParser):
    def error(self, message: str) -> None:  # type: ignore[override]
        raise CliError(message)


def _parse_args(argv: Optional[List[str]]) -> argparse.Namespace:
    parser = _Parser(prog=PROG, description="Set the LC VCO band trim code.")
    parser.add_argument(
        "--target", type=_target, default=2.5, metavar="GHZ",
        help="target frequency in GHz (default 2.5)",
    )
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument(
        "--readings", metavar="FILE",
        help='text file of "code frequency_ghz" lines, # comments allowed',
    )
    source.add_argument(
        "--command", metavar="CMD",
        help='shell command run for each code needed, {code} replaced by the code; '
        "prints the frequency in GHz on its last non-empty line",
    )
    parser.add_argument(
        "--timeout", type=_seconds, default=120.0, metavar="S",
        help="seconds allowed for one --command run (default 120)",
    )
    return parser.parse_args(argv)


def _target(text: str) -> float:
    value = parse_number(text)
    if value is None or not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive frequency in GHz")
    return value


def _seconds(text: str) -> float:
    value = parse_number(text)
    if value is None or not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive number of seconds")
    return value


def load_readings(path: str) -> Dict[int, float]:
    """The {code: frequency in GHz} table of a readings file; CliError on a garbled line."""
    table: Dict[int, float] = {}
    with open(path, encoding="utf-8") as handle:
        for lineno, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            where = f"{path}:{lineno}"
            fields = text.split()
            # One "code frequency_ghz" pair
            if len(fields) != 2 or not _CODE.fullmatch(fields[0]):
                raise CliError(f'{where}: {text!r} is not a "code frequency_ghz" pair')
            code, freq = int(fields[0]), parse_number(fields[1])
            if not CODE_MIN <= code <= CODE_MAX:
                raise CliError(f"{where}: code {code} is outside {CODE_MIN} to {CODE_MAX}")
            if freq is None:
                raise CliError(f"{where}: frequency {fields[1]!r} is not a number")
            if code in table:
                raise CliError(f"{where}: code {code} is given twice")
            table[code] = freq
    return table


def file_reader(path: str) -> Reader:
    table = load_readings(path)

    def read(code: int) -> float:
        if code not in table:
            raise CliError(f"readings file {path} has no code {code}")
        return table[code]

    return read


def command_reader(template: str, timeout: float = 120.0) -> Reader:
    if "{code}" not in template:
        raise CliError("--command must contain {code}")

    def read(code: int) -> float:
        command = template.replace("{code}", str(code))
        try:
            done = subprocess.run(
                command, shell=True, capture_output=True, timeout=timeout,
                encoding="utf-8", errors="replace",
            )
        except subprocess.TimeoutExpired:
            raise CliError(f"command for code {code} timed out after {timeout:g} s") from None

        # Failing command
        if done.returncode != 0:
            detail = _last_line(done.stderr)
            raise CliError(
                f"command for code {code} failed with exit status {done.returncode}"
                + (f": {detail}" if detail else "")
            )

        # One frequency on the last non-empty line
        line = _last_line(done.stdout)
        if not line:
            raise CliError(f"command for code {code} printed nothing")
        freq = parse_number(line)
        if freq is None:
            raise CliError(f"command for code {code} printed {line!r}, not a frequency in GHz")
        return freq

    return read


def _last_line(text: str) -> str:
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else ""


def _printing(read: Reader) -> Reader:
    def read_and_print(code: int) -> float:
        freq = read(code)
        print(f"code {code} reads {freq:.6f} GHz", flush=True)
        return freq

    return read_and_print


def _report(result: TrimResult) -> None:
    error = "none" if result.error_pct is None else f"{result.error_pct:.4f}"
    print(f"code = {result.code}")
    print(f"freq_ghz = {result.freq_ghz:.6f}")
    print(f"error_pct = {error}")
    print(f"status = {result.status}", flush=True)


def main(argv: Optional[List[str]] = None) -> int:
    try:
        args = _parse_args(argv)
        if args.readings is not None:
            read = file_reader(args.readings)
        else:
            read = command_reader(args.command, args.timeout)
        result = trim(_printing(read), args.target)
    except (CliError, ValueError, OSError) as exc:
        message = " ".join(str(exc).split())
        print(f"{PROG}: error: {message}", file=sys.stderr, flush=True)
        return EXIT_ERROR
    _report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
