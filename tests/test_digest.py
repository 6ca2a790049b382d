"""Digest tests"""

import pytest

from derelax import digest

PATTERNS = ("netlist/*.sp", "bench/dac.sp")


def tree(root):
    (root / "netlist").mkdir()
    (root / "bench").mkdir()
    (root / "netlist" / "core.sp").write_bytes(b"core\n")
    (root / "netlist" / "bias.sp").write_bytes(b"bias\n")
    (root / "bench" / "dac.sp").write_bytes(b"dac\n")
    return root


# Digest of a tree

# Computed apart with printf and sha256sum over each file's path, NUL, length, NUL and bytes
def test_a_known_tree_gives_a_known_digest(tmp_path):
    assert digest.digest(tree(tmp_path), PATTERNS) == \
        "2a9050f9b21192e6f12c754b3c855eb419f9e72317cd21064f271bd2054a3c16"


def test_files_are_taken_in_the_order_of_their_paths(tmp_path):
    files = digest.source_files(tree(tmp_path), PATTERNS)
    assert [path.relative_to(tmp_path).as_posix() for path in files] == \
        ["bench/dac.sp", "netlist/bias.sp", "netlist/core.sp"]


def test_a_changed_byte_changes_the_digest(tmp_path):
    root = tree(tmp_path)
    before = digest.digest(root, PATTERNS)
    (root / "netlist" / "core.sp").write_bytes(b"cord\n")
    assert digest.digest(root, PATTERNS) != before


def test_moving_a_byte_between_files_changes_the_digest(tmp_path):
    root = tree(tmp_path)
    before = digest.digest(root, PATTERNS)
    (root / "netlist" / "bias.sp").write_bytes(b"bias\nc")
    (root / "netlist" / "core.sp").write_bytes(b"ore\n")
    assert digest.digest(root, PATTERNS) != before


def test_a_missing_file_fails(tmp_path):
    root = tree(tmp_path)
    (root / "bench" / "dac.sp").unlink()
    with pytest.raises(digest.DigestError, match="bench/dac.sp"):
        digest.digest(root, PATTERNS)


def test_the_project_lists_files_that_exist():
    assert len(digest.source_files()) >= len(digest.SOURCES)


# Parameter files

def params(path, sources):
    path.write_text(f"# derelax model parameters\n{digest.LINE.format(sources)}\ncorner tt\n")
    return path


def test_parameters_of_the_tree_pass(tmp_path):
    sources = digest.digest()
    assert digest.check([params(tmp_path / "tt.params", sources)]) == sources


def test_stale_parameters_fail_and_name_the_command(tmp_path):
    with pytest.raises(digest.DigestError, match="make model-params"):
        digest.check([params(tmp_path / "tt.params", "0" * 64)])


def test_parameters_without_a_digest_fail(tmp_path):
    path = tmp_path / "tt.params"
    path.write_text("corner tt\n")
    with pytest.raises(digest.DigestError, match="make model-params"):
        digest.check([path])


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(digest.DigestError, match="make model-params"):
        digest.check([tmp_path / "tt.params"])


def test_the_command_fails_loudly_on_stale_parameters(tmp_path, capsys):
    assert digest.main(["--check", str(params(tmp_path / "tt.params", "0" * 64))]) == 1
    assert "make model-params" in capsys.readouterr().err
