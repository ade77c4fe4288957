RC low-pass, 10 kohm and 1.5915 nF: -3 dB at 10 kHz (a known answer for the raw reader)
V1 a 0 dc 0 ac 1
R1 a b 10k
C1 b 0 1.5915n
.control
ac dec 50 10 10meg
write rc_lowpass.raw v(b)
.endc
.end
