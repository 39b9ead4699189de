import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
CONFIGS = sorted((ROOT / "signoff").glob("*.toml"))


def dry_run(patch, root=ROOT):
    """patch -p1 --dry-run from root; fuzz counts as not clean, because the change may land elsewhere."""
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(patch)], cwd=root,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    return result.returncode == 0 and "fuzz" not in text and "FAILED" not in text, text


def planted():
    names = []
    for config in CONFIGS:
        entries = tomllib.loads(config.read_text()).get("fault", [])
        names += [entry["patch"] for entry in entries if "patch" in entry]
    return names


def test_patches_exist():
    assert PATCHES, "no patch under tests/faults"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_applies_cleanly(patch):
    clean, text = dry_run(patch)
    assert clean, text


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug:")


def test_every_patch_has_an_entry():
    listed = planted()
    assert sorted(listed) == sorted(str(path.relative_to(ROOT)) for path in PATCHES)
    assert len(set(listed)) == len(listed)


# CHECKER ITSELF

def test_stale_context_is_not_clean(tmp_path):
    (tmp_path / "a.txt").write_text("one\ntwo\nthree\n")
    patch = tmp_path / "stale.patch"
    patch.write_text("--- a/a.txt\n+++ b/a.txt\n@@ -1,3 +1,3 @@\n one\n-TWO\n+2\n three\n")
    clean, _ = dry_run(patch, tmp_path)
    assert not clean


def test_fuzz_is_not_clean(tmp_path):
    (tmp_path / "a.txt").write_text("a\nb\nc\nd\ne\nf\ng\n")
    patch = tmp_path / "fuzz.patch"
    patch.write_text("--- a/a.txt\n+++ b/a.txt\n@@ -1,7 +1,7 @@\n A\n b\n c\n-d\n+D\n e\n f\n g\n")
    clean, text = dry_run(patch, tmp_path)
    assert "fuzz 1" in text
    assert not clean


def test_missing_file_is_not_clean(tmp_path):
    patch = tmp_path / "missing.patch"
    patch.write_text("--- a/a.txt\n+++ b/a.txt\n@@ -1,3 +1,3 @@\n one\n-two\n+2\n three\n")
    clean, _ = dry_run(patch, tmp_path)
    assert not clean


def test_matching_patch_is_clean_and_leaves_the_file(tmp_path):
    (tmp_path / "a.txt").write_text("one\ntwo\nthree\n")
    patch = tmp_path / "good.patch"
    patch.write_text("Deliberate test bug: a header line.\n\n"
                     "--- a/a.txt\n+++ b/a.txt\n@@ -1,3 +1,3 @@\n one\n-two\n+2\n three\n")
    clean, _ = dry_run(patch, tmp_path)
    assert clean
    assert (tmp_path / "a.txt").read_text() == "one\ntwo\nthree\n"
