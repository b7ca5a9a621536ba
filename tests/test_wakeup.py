import numpy as np
import pytest

from kavnotch.measure import RecordError, release_to_rise


def test_wakeup_without_a_release_fails():
    t = np.linspace(0, 3e-6, 3001)
    pd = np.full_like(t, 1.2)
    valid = np.where(t > 1e-6, 1.2, 0.0)
    with pytest.raises(RecordError, match="no release edge"):
        release_to_rise(t, pd, valid, 0.6)
