Linear circuits whose wrdata files the measurement tests read

* differential gain of 100 into a 15.9 kHz RC pole on each side
vinp inp 0 dc 0.9 sin(0.9 2.5m 1k)
vinn inn 0 dc 0.9 sin(0.9 -2.5m 1k)
ep drivep cm inp inn 50
en driven cm inn inp 50
vcm cm 0 dc 0.9
rp drivep outp 1k
rn driven outn 1k
cp outp 0 10n
cn outn 0 10n

* loop gain of 1000 with a pole at 10 Hz
vloop loopin 0 dc 0 ac 1
eloop loopmid 0 loopin 0 1000
rloop loopmid t 1k
cloop t 0 15.9154943u

* 10 kOhm in series with the noise source, 27 C
vnoise nin 0 dc 0 ac 1
rnoise nin nout 10k
cnoise nout 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u 10m 0 1u
wrdata tran.txt v(outp) v(outn) v(inp) v(inn)
ac dec 20 1 10meg
wrdata loop.txt v(t)
noise v(nout) vnoise dec 10 1 100k
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
