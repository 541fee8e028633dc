"""The block runs' shared .spiceinit: written whole, left alone when it already holds the text."""

import os

from lewvane import blocks


def test_write_spiceinit_writes_then_leaves_the_same_text_alone(tmp_path):
    blocks.write_spiceinit(str(tmp_path), "set num_threads=1\n")
    path = tmp_path / ".spiceinit"
    assert path.read_text() == "set num_threads=1\n"
    os.utime(path, (1, 1))
    blocks.write_spiceinit(str(tmp_path), "set num_threads=1\n")
    assert os.stat(path).st_mtime == 1
    blocks.write_spiceinit(str(tmp_path), "set num_threads=1\nosdi x.osdi\n")
    assert path.read_text() == "set num_threads=1\nosdi x.osdi\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == [".spiceinit"]
