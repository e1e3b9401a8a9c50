import pathlib
import sys
import tempfile
import threading
import time
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
from benchlib import sim  # noqa: E402


class Slots(unittest.TestCase):
    """The build's simulator slots: no more holders than slots, and a slot freed however
    its holder's body ends."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.directory = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_two_slots_two_holders(self):
        with sim.simulator_slot(self.directory, 2) as first:
            with sim.simulator_slot(self.directory, 2) as second:
                self.assertEqual({first, second}, {0, 1})

    def test_third_holder_waits(self):
        order = []
        release = threading.Event()

        def holder(name):
            with sim.simulator_slot(self.directory, 1):
                order.append(f"{name} in")
                if name == "first":
                    release.wait(5)
                order.append(f"{name} out")

        first = threading.Thread(target=holder, args=("first",))
        first.start()
        while not order:
            time.sleep(0.01)
        second = threading.Thread(target=holder, args=("second",))
        second.start()
        time.sleep(1.5)
        # the second holder has waited more than one poll without getting in
        self.assertEqual(order, ["first in"])
        release.set()
        first.join(5)
        second.join(5)
        self.assertEqual(order, ["first in", "first out", "second in", "second out"])

    def test_slot_freed_after_an_error(self):
        with self.assertRaises(ValueError):
            with sim.simulator_slot(self.directory, 1):
                raise ValueError("a failed run")
        with sim.simulator_slot(self.directory, 1) as index:
            self.assertEqual(index, 0)


if __name__ == "__main__":
    unittest.main()
