# ============================================================================
# test_runner_output.py  stdout swap around the Icarus runner calls
# ============================================================================
import sys
import threading

from tb import build


def test_overlapping_calls_leave_stdout_in_place():
    original = sys.stdout
    first_in, second_in, first_out = threading.Event(), threading.Event(), threading.Event()

    def first():
        with build.runner_output_to_stderr():
            first_in.set()
            second_in.wait(5)
        first_out.set()

    def second():
        first_in.wait(5)
        with build.runner_output_to_stderr():
            second_in.set()
            first_out.wait(5)
            assert sys.stdout is sys.stderr

    threads = [threading.Thread(target=first), threading.Thread(target=second)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(10)
    assert sys.stdout is original


def test_stdout_comes_back_after_an_error():
    original = sys.stdout
    try:
        with build.runner_output_to_stderr():
            assert sys.stdout is sys.stderr
            raise ValueError("runner failed")
    except ValueError:
        pass
    assert sys.stdout is original
