"""Ring point store tests"""

import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ring_sweep  # noqa: E402

HEADER = """* tt
.lib models.lib mos_tt
.temp 27
.param vdd=2.5
"""
CELLS = """.subckt ring vdda vss tap
xc tap vss cap_cmim w=1u l=1u
.ends ring
.subckt vtoi vdda vss
r1 vdda vss 1k
.ends vtoi
.subckt phase_buffer vdda vss in out
r1 in out 1k
.ends phase_buffer
.subckt bias vdda vss
r1 vdda vss 10k
.ends bias
.subckt pfd vdda vss
r1 vdda vss 20k
.ends pfd
"""


def digest(folder, header=HEADER, cells=CELLS, vbn=0.87):
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    return ring_sweep.deck_digest(folder / "header.spice", folder / "cells.spice", vbn)


def test_digest_follows_the_ring_and_its_corner(tmp_path):
    base = digest(tmp_path)
    print("digest:", base)
    assert digest(tmp_path, header=HEADER.replace("* tt", "* tt_sample_3")) == base
    assert digest(tmp_path, cells=CELLS.replace("20k", "30k")) == base
    assert digest(tmp_path, cells=CELLS.replace("w=1u l=1u", "w=2u l=1u")) != base
    assert digest(tmp_path, cells=CELLS.replace("10k", "11k")) != base
    assert digest(tmp_path, header=HEADER.replace("27", "125")) != base
    assert digest(tmp_path, vbn=0.88) != base


def test_digest_is_the_same_in_a_copy_of_the_tree(tmp_path, monkeypatch):
    base = digest(tmp_path)
    copy = tmp_path / "copy"
    for name in ("benches/ring_point.sp", "spice/vco.spice"):
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        (copy / name).write_text((ring_sweep.ROOT / name).read_text())
    monkeypatch.setattr(ring_sweep, "ROOT", copy)
    assert digest(tmp_path) == base


def test_a_claimed_point_is_left_to_its_owner(tmp_path):
    points = [(7, "mid"), (8, "mid")]
    mine, theirs = ring_sweep.claim(tmp_path, points)
    assert (mine, theirs) == (points, [])
    again, held = ring_sweep.claim(tmp_path, points + [(9, "mid")])
    assert (again, held) == ([(9, "mid")], points)


def test_a_dead_owners_claim_is_taken_over(tmp_path):
    gone = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True, text=True)
    (tmp_path / f"{ring_sweep.wave_name(7, 'mid')}.claim").write_text(gone.stdout)
    mine, theirs = ring_sweep.claim(tmp_path, [(7, "mid")])
    assert (mine, theirs) == ([(7, "mid")], [])
    assert (tmp_path / f"{ring_sweep.wave_name(7, 'mid')}.claim").read_text().split() == [str(os.getpid())]


def test_published_points_are_copied_not_claimed(tmp_path):
    store, folder = tmp_path / "store", tmp_path / "run"
    store.mkdir()
    folder.mkdir()
    ring_sweep.claim(store, [(7, "mid")])
    (folder / ring_sweep.wave_name(7, "mid")).write_text("0 0 1.2 5e-5\n")
    ring_sweep.publish(store, folder, [(7, "mid")])
    assert not (store / f"{ring_sweep.wave_name(7, 'mid')}.claim").exists()
    assert ring_sweep.claim(store, [(7, "mid")]) == ([], [(7, "mid")])
