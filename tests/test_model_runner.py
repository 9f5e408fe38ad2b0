from weavelock.model import runner


def fake_build(folder, digest):
    build_dir = folder / "sim_build"
    build_dir.mkdir(parents=True)
    (build_dir / runner.TOP).write_text("")
    (build_dir / "build.log").write_text("")
    (build_dir / "digest.txt").write_text(digest)
    return build_dir


def test_shared_build_serves_a_bench_when_made_from_this_rtl(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "SHARED", tmp_path / "shared")
    shared = fake_build(tmp_path / "shared", runner.rtl_digest([]))
    assert runner.build(tmp_path / "bench") == shared


def test_own_build_is_kept_for_other_parameters(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "SHARED", tmp_path / "shared")
    fake_build(tmp_path / "shared", runner.rtl_digest([]))
    overrides = runner.parameter_args({"GEAR_RUN": 13})
    own = fake_build(tmp_path / "bench", runner.rtl_digest(overrides))
    assert runner.build(tmp_path / "bench", {"GEAR_RUN": 13}) == own


def test_digest_changes_with_the_overrides():
    assert runner.rtl_digest([]) != runner.rtl_digest(runner.parameter_args({"GEAR_RUN": 13}))
