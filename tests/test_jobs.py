import pytest

from lipwend import jobs


@pytest.mark.parametrize("limit, asked, given", [("2", 4, 2), ("8", 4, 4), ("4", 4, 4), ("3", 4, 3), ("", 5, 5)])
def test_workers_capped_by_jobs(monkeypatch, limit, asked, given):
    monkeypatch.setenv(jobs.VARIABLE, limit)
    assert jobs.capped(asked) == given


@pytest.mark.parametrize("limit", ["0", "-1", "two", "1.5"])
def test_garbled_jobs_refused(monkeypatch, limit):
    monkeypatch.setenv(jobs.VARIABLE, limit)
    with pytest.raises(ValueError, match=jobs.VARIABLE):
        jobs.capped(2)


def test_one_job_runs_the_pool_in_turn(monkeypatch, tmp_path):
    from lipwend import ngspice
    monkeypatch.setenv(jobs.VARIABLE, "1")
    seen = []
    monkeypatch.setattr(ngspice, "_run_job", lambda job, root, kit: seen.append(job.name) or {})
    monkeypatch.setattr(ngspice, "ProcessPoolExecutor", None)
    ngspice.run_many([ngspice.Job("a", "", ()), ngspice.Job("b", "", ())], tmp_path, workers=4)
    assert seen == ["a", "b"]
