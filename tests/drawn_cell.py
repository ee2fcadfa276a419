import os
import sys
import tempfile

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import primitives  # noqa: E402


class DrawnCell:
    """A cell drawn by its layout script into a scratch folder and read back."""

    def __init__(self, build, name):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name
        self.layout = db.Layout()
        self.layout.read(build(self.folder))
        self.top = self.layout.cell(name)

    def region(self, name):
        """Merged shapes of one layer."""
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*primitives.LAYERS[name]))).merged()

    def close(self):
        self.scratch.cleanup()
