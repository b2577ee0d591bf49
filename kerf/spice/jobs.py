# --------------------------------------------------------------------------
# jobs.py  ngspice slots shared with make's jobserver
# --------------------------------------------------------------------------
import os
import re
import select
import threading

_AUTH = re.compile(r"--jobserver-auth=(?:fifo:(\S+)|(\d+),(\d+))")


_opened = {}


class JobserverError(Exception):
    pass


def _jobserver(makeflags):
    """(read fd, write fd) of make's jobserver, or None outside make -j.

    The read descriptor is this process's own and does not block, so that a
    thread waiting for a token can also be woken when the implicit slot frees.
    """
    match = _AUTH.search(makeflags or "")
    if not match:
        return None
    if match.group(1):
        # opened once a process, however many Slots use it
        path = match.group(1)
        if path not in _opened:
            try:
                _opened[path] = os.open(path, os.O_RDWR | os.O_NONBLOCK)
            except OSError:
                return None
        return _opened[path], _opened[path]
    read, write = int(match.group(2)), int(match.group(3))
    try:
        os.fstat(read)
        os.fstat(write)
    except OSError:
        return None
    key = f"fd:{read}"
    if key not in _opened:
        # a pipe opened again through /proc has a description of its own
        try:
            _opened[key] = os.open(f"/proc/self/fd/{read}", os.O_RDONLY | os.O_NONBLOCK)
        except OSError:
            return None
    return _opened[key], write


class Slots:
    """At most COUNT ngspice processes here, and no more than make allows.

    Under make -j the process holds one implicit job slot; every further
    concurrent ngspice takes a token from the jobserver and gives it back.
    A thread waits on the jobserver and on a wake-up pipe together, because
    the implicit slot can free while every waiting thread is reading tokens
    that make has all handed out.
    """

    def __init__(self, count, makeflags=None):
        self.local = threading.BoundedSemaphore(count)
        self.lock = threading.Lock()
        self.implicit = True
        self.server = _jobserver(os.environ.get("MAKEFLAGS") if makeflags is None else makeflags)
        if self.server:
            self.wake = os.pipe()
            os.set_blocking(self.wake[0], False)

    def acquire(self):
        self.local.acquire()
        if self.server is None:
            return b""
        try:
            return self._wait()
        except BaseException:
            self.local.release()
            raise

    def _wait(self):
        poller = select.poll()
        poller.register(self.server[0], select.POLLIN)
        poller.register(self.wake[0], select.POLLIN)
        while True:
            with self.lock:
                if self.implicit:
                    self.implicit = False
                    return None
            events = dict(poller.poll())
            if self.wake[0] in events:
                try:
                    os.read(self.wake[0], 1)
                except BlockingIOError:
                    pass
            if self.server[0] not in events:
                continue
            try:
                token = os.read(self.server[0], 1)
            except BlockingIOError:
                continue
            if not token:
                raise JobserverError("make's jobserver closed while a job slot was awaited")
            return token

    def release(self, token):
        if token is None:
            with self.lock:
                self.implicit = True
            os.write(self.wake[1], b"w")
        elif token:
            os.write(self.server[1], token)
        self.local.release()
