leakage fixture alone: dc current and current noise into a short
.include ../../benches/lib/sensor.spice
.temp 27

xleak in 0 leakage ileak=10n
vshort in 0 0
hmeter meter 0 vshort 1
vdrive drive 0 dc 0 ac 1
rdrive drive 0 1k

.control
set numdgt=8
op
let idc = -i(vshort)
echo "idc = $&idc"
noise v(meter) vdrive dec 1 1k 100meg
setplot noise1
let density = onoise_spectrum
echo "frequencies = $&frequency"
echo "densities = $&density"
.endc
.end
