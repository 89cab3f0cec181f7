photodiode_cap: small-signal capacitance of the photodiode at 0.7 V reverse bias
* signoff supplies the models, the temperature and the photodiode subcircuit

vss vss 0 0
vpd pd vss dc 0.7 ac 1
Xdut PD VSS photodiode

* 10 fF reference through the same arithmetic
vref ref vss dc 0.7 ac 1
cref ref vss 10f

.control
* 100 kHz is four decades below the 1 GHz corner that the area diode's series
* resistance (about 26 kOhm) makes with its 6.4 fF, so Rs moves C by about 1e-8
ac lin 1 100k 100k
let omega = 2 * pi * real(frequency)
let c_ff = -imag(i(vpd)) / omega * 1e15
let c_ref_ff = -imag(i(vref)) / omega * 1e15
print c_ref_ff

* no figure unless the reference reads right and pd draws capacitive current
if abs(c_ref_ff - 10) > 0.001
  echo photodiode_cap: the 10 fF reference reads $&c_ref_ff fF so c_ff is withheld
else
  if c_ff > 0
    print c_ff
  else
    echo photodiode_cap: no capacitive current into pd so c_ff is withheld
  end
end
.endc
.end
