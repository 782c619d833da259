Capacitor arrays for the model: Cin and Cfb at 1 kHz
vin a 0 dc 0 ac 1
vfb c 0 dc 0 ac 1
xcin a b capin
xcfb c d capfb
vbin b 0 0
vbfb d 0 0

.control
ac lin 1 1k 1k
let cin = imag(i(vbin)) / (2 * pi * 1k)
let cfb = imag(i(vbfb)) / (2 * pi * 1k)
print cin cfb
.endc
.end
