trim dac alone, current into sum over the 32 codes

* supply through 1 Ohm, as in the channel benches
vsupply supply 0 {vdd}
rsupply supply vdd 1

* ib_dac from the bias block's cascoded sink, 100 nA at every corner
iib ib_dac 0 100n
rib ib_dac 0 5g ; sink output resistance, estimate
cib ib_dac 0 10f ; wire estimate, bias to dac

* With cal high the replica's amplifier holds sum at vref (0.6 V in the
* bench references), loaded by the gate of its 80/0.6 input device.
vsum sum 0 0.6
csum sum 0 0.4p ; 48 um2 pmos gate

* code inputs through 10 kOhm, as the calibration logic drives them
vcode4 code4source 0 0
rcode4 code4source code4 10k
vcode3 code3source 0 0
rcode3 code3source code3 10k
vcode2 code2source 0 0
rcode2 code2source code2 10k
vcode1 code1source 0 0
rcode1 code1source code1 10k
vcode0 code0source 0 0
rcode0 code0source code0 10k

xdac sum code4 code3 code2 code1 code0 ib_dac vdd 0 trimdac

.control
set num_threads=1
* Vectors made before the first analysis live in the constant plot and
* survive the 32 operating points.
let high = 0
let code = 0
let rest = 0
let bit4 = 0
let bit3 = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
let current = vector(32)
op
let high = v(supply)
while code < 32
  let rest = code
  let bit4 = floor(rest/16)
  let rest = rest - 16*bit4
  let bit3 = floor(rest/8)
  let rest = rest - 8*bit3
  let bit2 = floor(rest/4)
  let rest = rest - 4*bit2
  let bit1 = floor(rest/2)
  let bit0 = rest - 2*bit1
  alter @vcode4[dc] = high*bit4
  alter @vcode3[dc] = high*bit3
  alter @vcode2[dc] = high*bit2
  alter @vcode1[dc] = high*bit1
  alter @vcode0[dc] = high*bit0
  op
  let current[code] = -vsum#branch
  let code = code + 1
end

* The end-point slope is the lsb. An operating point that failed leaves a
* step far from it, and an lsb outside 10 to 50 nA fails the sweep.
let lsb = (current[31] - current[0])/31
let steps = current[1,31] - current[0,30]
let dnl = steps/lsb - 1
let lsb_na = 1e9*lsb
let dnl_lsb = vecmax(abs(dnl))
print current
print dnl
if lsb_na > 10 & lsb_na < 50
  echo "lsb_na = $&lsb_na"
  echo "dnl_lsb = $&dnl_lsb"
else
  echo "lsb_na = failed"
  echo "dnl_lsb = failed"
end
.endc
.end
