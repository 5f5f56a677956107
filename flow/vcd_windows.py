#!/usr/bin/env python3
"""VCD dump windows split into files"""

import sys

VALUE_STARTS = "01xzXZbBrR"


class WindowError(Exception):
    pass


class Splitter:
    """Writes each window of a dump, from $dumpvars or $dumpon to $dumpoff, to a file of its own.

    Each file holds the header, the window's first values as its $dumpvars and its changes, and it
    ends on the window's last time, so that a reader takes the window's length from the file.
    """

    def __init__(self, source, targets):
        self.source = source
        self.targets = targets
        self.header = []
        self.windows = []
        self.output = None
        self.snapshot = False
        self.skipping = False
        self.time = None

    def run(self, handle):
        line_number = 0

        # copy the header
        for line in handle:
            line_number += 1
            self.header.append(line)
            if line.split()[:1] == ["$enddefinitions"]:
                break
        else:
            raise WindowError(f"{self.source}: no $enddefinitions")

        for line in handle:
            line_number += 1
            self.take(line, f"{self.source}:{line_number}")

        if self.output:
            raise WindowError(f"{self.source}: window {len(self.windows)} has no $dumpoff")
        if len(self.windows) != len(self.targets):
            raise WindowError(f"{self.source}: {len(self.windows)} windows, expected {len(self.targets)}")
        return [tuple(window) for window in self.windows]

    def take(self, line, where):
        token = line.strip()
        if not token:
            return

        # Values written by $dumpoff are all x, and a $dumpall before the first window holds the
        # parameters, so both are left out.
        if self.skipping:
            self.skipping = token != "$end"
            return
        if token.startswith("$comment"):
            self.skipping = not token.endswith("$end")
            return
        if token == "$dumpall":
            if self.output:
                raise WindowError(f"{where}: $dumpall inside a window")
            self.skipping = True
            return

        if token.startswith("#"):
            try:
                self.time = int(token[1:])
            except ValueError:
                raise WindowError(f"{where}: bad time {token!r}") from None
            if self.output:
                self.output.write(line)
        elif token in ("$dumpvars", "$dumpon"):
            self.open_window(token, where)
        elif token == "$dumpoff":
            if not self.output:
                raise WindowError(f"{where}: $dumpoff outside a window")
            self.output.close()
            self.output = None
            self.windows[-1][1] = self.time
            self.skipping = True
        elif token == "$end":
            if not self.snapshot:
                raise WindowError(f"{where}: $end outside a $dumpvars")
            self.output.write(line)
            self.snapshot = False
        elif token[0] not in VALUE_STARTS:
            raise WindowError(f"{where}: unparsed line {token!r}")
        elif not self.output:
            raise WindowError(f"{where}: value change outside a window")
        else:
            self.output.write(line)

    def open_window(self, token, where):
        if self.output:
            raise WindowError(f"{where}: {token} inside an open window")
        if self.time is None:
            raise WindowError(f"{where}: {token} before any time")
        if len(self.windows) == len(self.targets):
            raise WindowError(f"{self.source}: more than {len(self.targets)} windows")
        try:
            self.output = open(self.targets[len(self.windows)], "w")
        except OSError as error:
            raise WindowError(f"{self.targets[len(self.windows)]}: {error.strerror}") from None
        self.output.writelines(self.header)
        self.output.write(f"#{self.time}\n$dumpvars\n")
        self.windows.append([self.time, None])
        self.snapshot = True

    def close(self):
        if self.output:
            self.output.close()
            self.output = None


def split(source, targets):
    """Start and end time of each window, in the dump's units, once each is written to its target."""
    try:
        handle = open(source)
    except OSError as error:
        raise WindowError(f"{source}: {error.strerror}") from None
    splitter = Splitter(source, targets)
    try:
        with handle:
            return splitter.run(handle)
    finally:
        splitter.close()


def main(argv):
    if len(argv) < 3:
        print("usage: vcd_windows.py DUMP WINDOW...", file=sys.stderr)
        return 2
    try:
        windows = split(argv[1], argv[2:])
    except WindowError as error:
        print(f"vcd_windows: {error}", file=sys.stderr)
        return 1
    for target, (start, end) in zip(argv[2:], windows):
        print(f"vcd_windows: {target} from {start} to {end}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
