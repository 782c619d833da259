# Data before the FFT window leaks through the interpolation

The four-point cubic interpolation that resamples the tran record uses one sample on each side of the interval it fills. A test record that jumped from 10% third harmonic to a clean sine exactly at the window's start read -87 dBc instead of the expected floor below -120 dBc, because the first few resampled points mixed in the distorted sample just before the window.

A real record is smooth at the window's start, so the post is unchanged. The test now places the change one cycle ahead of the window, and the tran bench's settling time should likewise end at least one sample before the window.

The figures come from a synthetic record in the pytest tests, not from the amplifier.
