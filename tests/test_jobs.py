# --------------------------------------------------------------------------
# test_jobs.py  ngspice slots with and without make's jobserver
# --------------------------------------------------------------------------
import os
import threading
import time

import pytest

from kerf.spice.jobs import JobserverError, Slots


def tokens(fd):
    """Bytes waiting in a jobserver pipe, written back after the look."""
    try:
        waiting = os.read(fd, 64)
    except BlockingIOError:
        return b""
    os.write(fd, waiting)
    return waiting


@pytest.fixture
def fifo(tmp_path):
    path = tmp_path / "jobserver"
    os.mkfifo(path)
    fd = os.open(path, os.O_RDWR | os.O_NONBLOCK)
    os.write(fd, b"ab")
    yield path, fd
    os.close(fd)


def test_count_limits_without_jobserver():
    slots = Slots(2, makeflags="")
    held = [slots.acquire(), slots.acquire()]
    assert held == [b"", b""]
    events = []
    started = threading.Event()

    def third():
        started.set()
        token = slots.acquire()
        events.append("acquired")
        slots.release(token)

    worker = threading.Thread(target=third, daemon=True)
    worker.start()
    started.wait(5)

    # give a slot that does not block time to pass through before the release
    time.sleep(0.05)
    events.append("released")
    slots.release(held.pop())
    worker.join(5)
    assert not worker.is_alive()
    assert events == ["released", "acquired"]
    slots.release(held.pop())


def test_fifo_jobserver_tokens(fifo):
    path, fd = fifo
    slots = Slots(4, makeflags=f"-j3 --jobserver-auth=fifo:{path}")
    assert slots.server is not None

    # the first ngspice runs on the implicit slot
    implicit = slots.acquire()
    assert implicit is None and tokens(fd) == b"ab"
    first = slots.acquire()
    second = slots.acquire()
    assert {first, second} == {b"a", b"b"} and tokens(fd) == b""

    slots.release(second)
    assert tokens(fd) == second
    slots.release(first)
    assert sorted(tokens(fd)) == sorted(b"ab")

    slots.release(implicit)
    assert slots.acquire() is None and sorted(tokens(fd)) == sorted(b"ab")
    os.close(slots.server[0])


def test_freed_implicit_slot_wakes_a_thread_waiting_on_an_empty_jobserver(tmp_path):
    """make has handed out every token; the process can still run on its implicit slot."""
    path = tmp_path / "empty"
    os.mkfifo(path)
    keep = os.open(path, os.O_RDWR | os.O_NONBLOCK)
    slots = Slots(4, makeflags=f"-j8 --jobserver-auth=fifo:{path}")
    held = slots.acquire()
    assert held is None
    got = []

    def second():
        got.append(slots.acquire())

    worker = threading.Thread(target=second, daemon=True)
    worker.start()
    time.sleep(0.05)
    assert worker.is_alive() and got == []
    slots.release(held)
    worker.join(5)
    assert not worker.is_alive() and got == [None]
    slots.release(None)
    os.close(keep)
    os.close(slots.server[0])


def test_descriptor_jobserver():
    read, write = os.pipe()
    try:
        slots = Slots(2, makeflags=f"-j2 --jobserver-auth={read},{write}")
        assert slots.server[1] == write
        os.write(write, b"+")
        assert slots.acquire() is None
        token = slots.acquire()
        assert token == b"+"
        slots.release(token)
        assert os.read(read, 1) == b"+"
    finally:
        os.close(read)
        os.close(write)


def test_closed_jobserver_is_an_error():
    read, write = os.pipe()
    try:
        slots = Slots(2, makeflags=f"-j2 --jobserver-auth={read},{write}")
        assert slots.acquire() is None
        os.close(write)
        with pytest.raises(JobserverError, match="closed"):
            slots.acquire()
    finally:
        os.close(read)


@pytest.mark.parametrize("makeflags", [
    "", "-j4", "-j4 --jobserver-auth=", "-j4 --jobserver-auth=fifo:", "-j4 --jobserver-auth=3",
    "-j4 --jobserver-auth=,4", "-j4 --jobserver-auth=three,four",
])
def test_garbled_makeflags_give_no_jobserver(makeflags):
    slots = Slots(1, makeflags=makeflags)
    assert slots.server is None
    slots.release(slots.acquire())


def test_absent_makeflags_give_no_jobserver(monkeypatch):
    monkeypatch.delenv("MAKEFLAGS", raising=False)
    assert Slots(1).server is None


def test_missing_fifo_or_closed_descriptors_give_no_jobserver(tmp_path):
    assert Slots(1, makeflags=f"-j4 --jobserver-auth=fifo:{tmp_path / 'absent'}").server is None
    read, write = os.pipe()
    os.close(read)
    os.close(write)
    assert Slots(1, makeflags=f"-j4 --jobserver-auth={read},{write}").server is None


def test_side_by_side_rounds_share_one_limit():
    from kerf.spice import session as spice
    assert spice.shared_slots(3) is spice.shared_slots(3)
    assert spice.shared_slots(3) is not spice.shared_slots(4)
