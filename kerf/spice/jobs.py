# --------------------------------------------------------------------------
# jobs.py  ngspice slots shared with make's jobserver
# --------------------------------------------------------------------------
import os
import re
import threading

_AUTH = re.compile(r"--jobserver-auth=(?:fifo:(\S+)|(\d+),(\d+))")


_opened = {}


class JobserverError(Exception):
    pass


def _jobserver(makeflags):
    """(read fd, write fd) of make's jobserver, or None outside make -j."""
    match = _AUTH.search(makeflags or "")
    if not match:
        return None
    if match.group(1):
        # opened once a process, however many Slots use it
        path = match.group(1)
        if path not in _opened:
            try:
                _opened[path] = os.open(path, os.O_RDWR)
            except OSError:
                return None
        return _opened[path], _opened[path]
    read, write = int(match.group(2)), int(match.group(3))
    try:
        os.fstat(read)
        os.fstat(write)
    except OSError:
        return None
    return read, write


class Slots:
    """At most COUNT ngspice processes here, and no more than make allows.

    Under make -j the process holds one implicit job slot; every further
    concurrent ngspice takes a token from the jobserver and gives it back.
    """

    def __init__(self, count, makeflags=None):
        self.local = threading.BoundedSemaphore(count)
        self.lock = threading.Lock()
        self.implicit = True
        self.server = _jobserver(os.environ.get("MAKEFLAGS") if makeflags is None else makeflags)

    def acquire(self):
        self.local.acquire()
        if self.server is None:
            return b""
        with self.lock:
            if self.implicit:
                self.implicit = False
                return None
        token = os.read(self.server[0], 1)
        if not token:
            self.local.release()
            raise JobserverError("make's jobserver closed while a job slot was awaited")
        return token

    def release(self, token):
        if token is None:
            with self.lock:
                self.implicit = True
        elif token:
            os.write(self.server[1], token)
        self.local.release()
