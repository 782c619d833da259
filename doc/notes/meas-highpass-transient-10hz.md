# High-pass transient read as distortion at 10 Hz

A 10 Hz tone started at zero phase leaves a decaying term of about f_low/f at the output, with the high-pass time constant (about 0.1 s at ff_hot, 13 s at tt). A window of whole cycles does not hold a whole number of periods of that term, so it leaks into every harmonic bin. At ff_hot a window from 0.2 s to 0.6 s after the tone starts read -57.5 dBc, against -64.4 dBc from 0.6 s to 1.0 s in the same run. The early figure first looked like the pseudo-resistor.

The tran10 bench now reads the four cycles that open 0.6 s after the tone starts, and its post (`python3 -m bioamp.tran ... --decay`) fits an exponential beside a constant and the first ten harmonics and takes it out before the FFT. For each trial time constant the fit is linear, and the time constant is scanned on a log scale from a tenth of a period to a thousand windows. The same early window then reads -64.5 dBc, within 0.1 dB of the late one. From 0.6 s the fit moves the ff_hot figure by less than 0.1 dB, so the wait alone would serve there. The fit is kept for seeds whose high-pass corner sits higher, where 0.6 s is fewer time constants.

The figures come from the schematic, from the ff_hot run of `signoff sim signoff/bioamp.toml tran10 --corner ff_hot --samples 0 --schematic`, with its record cut at 0.6 s and posted again with and without `--decay`. The pytest tests in tests/test_decay.py hold the fit to records with known harmonics and a known exponential.
