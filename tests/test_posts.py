import pytest

from hayret import post
from hayret.measure import MeasureError


@pytest.mark.parametrize("bench, garbled", [("standby", "0 0 0\n1e-9 nan\n"),
                                            ("same_address", "0 0\n1e-9\n"),
                                            ("power", "0 0 0 0\n1e-9 1 2\n")])
def test_missing_and_garbled_runs_fail(run, bench, garbled):
    with pytest.raises(MeasureError):
        post.BENCHES[bench]()
    (run / f"{bench}.txt").write_text(garbled)
    with pytest.raises(MeasureError):
        post.BENCHES[bench]()
