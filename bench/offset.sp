* hinread sense amplifier input offset, ramped RBL with the read's EQ and LAT timing
.param mc_mm_switch=1
.option num_threads=1

* read timing at tt, from a clock edge at 1 ns
.param t_tail=1.5n t_rwl=2.0n t_eq=3.1n t_lat=3.6n t_stop=5.0n edge=80p
.param vref_nominal={vdd - 4*vdd/45}
.param rbl_offset=0 latch_drive=0 latch_cm=1.2

Vdd vdd 0 {vdd}
Vsleep sleep 0 0

* bias, as in the macro
xbias sleep vbn vbc vdd 0 hinread_bias

* timing signals through 100 ohm
Vtail tail_src 0 pwl(0 0 {t_tail} 0 {t_tail+edge} {vdd})
Rtail tail_src tail 100
Veq eq_src 0 pwl(0 {vdd} {t_eq} {vdd} {t_eq+edge} 0)
Req eq_src eq 100
Vlat lat_src 0 pwl(0 0 {t_lat} 0 {t_lat+edge} {vdd})
Rlat lat_src lat 100

* RBL: held at VDD until the word line rises, then a ramp that reaches VREF plus rbl_offset at LAT
Vrbl rbl_src 0 pwl(0 {vdd} {t_rwl} {vdd} {t_lat} {vref_nominal+rbl_offset})
Rrbl rbl_src rbl 1k
Crbl rbl 0 40f

* VREF: ladder source impedance at code 3 and the 5 pF decoupling
Vref vref_src 0 {vref_nominal}
Rref vref_src vref 15k
Cref vref 0 5p

* sense amplifier under test, output latch inputs as load
xsa rbl vref tail eq lat vbn vbc outp outn vdd 0 hinread_senseamp
Coutp outp 0 5f
Coutn outn 0 5f

* Latch share: a second instance with its tail off, whose pair outputs are forced through 100 ohm.
* The forced nodes absorb the latch kickback, so this share is slightly optimistic. Its mismatch is
* drawn apart from xsa, so only the spread of latch_offset_mv over the samples is meaningful.
xlatch vref vref 0 eq lat vbn vbc latch_outp latch_outn vdd 0 hinread_senseamp
Clatch_outp latch_outp 0 5f
Clatch_outn latch_outn 0 5f
Vforce_out force_out 0 pwl(0 {latch_cm} {t_eq} {latch_cm} {t_lat} {latch_cm+latch_drive/2})
Vforce_diode force_diode 0 pwl(0 {latch_cm} {t_eq} {latch_cm} {t_lat} {latch_cm-latch_drive/2})
Rforce_out force_out xlatch.out 100
Rforce_diode force_diode xlatch.diode 100

.options klu
.save v(outp) v(outn) v(xsa.out) v(xsa.diode) v(latch_outp) v(latch_outn) v(rbl) v(vref)
.tran 20p {t_stop}

.control
set noaskquit
set curplot = new
set store = $curplot

* pair output difference before LAT at +-20 mV, for the latch referral
alterparam rbl_offset=0.02
reset
tran 20p 5n
let pair_difference = v(xsa.out) - v(xsa.diode)
let pair_sum = v(xsa.out) + v(xsa.diode)
meas tran difference_plus find pair_difference at=3.6n
meas tran sum_plus find pair_sum at=3.6n
set difference_plus = $&difference_plus
set sum_plus = $&sum_plus
alterparam rbl_offset=-0.02
reset
tran 20p 5n
let pair_difference = v(xsa.out) - v(xsa.diode)
let pair_sum = v(xsa.out) + v(xsa.diode)
meas tran difference_minus find pair_difference at=3.6n
meas tran sum_minus find pair_sum at=3.6n
set difference_minus = $&difference_minus
set sum_minus = $&sum_minus
setplot $store
let gain = ($difference_plus - $difference_minus) / 0.04
let common_mode = ($sum_plus + $sum_minus) / 4
if gain < 0.5
  echo "offset: pair gain before LAT below 0.5"
  quit 1
end

* input trip point by bisection, 0.15 mV steps; a trip point beyond 150 mV prints as the bracket end
let low = -0.15
let high = 0.15
let step = 0
while step < 11
  let middle = (low + high) / 2
  alterparam rbl_offset = $&middle
  reset
  tran 20p 5n
  let output_difference = v(outp) - v(outn)
  meas tran decision find output_difference at=4.9n
  set decision = $&decision
  setplot $store
  if $decision > 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_mv = 1000 * (low + high) / 2

* latch trip point, referred to the input
alterparam rbl_offset=0
alterparam latch_cm = $&common_mode
let low = -0.15
let high = 0.15
let step = 0
while step < 11
  let middle = (low + high) / 2
  alterparam latch_drive = $&middle
  reset
  tran 20p 5n
  let output_difference = v(latch_outp) - v(latch_outn)
  meas tran decision find output_difference at=4.9n
  set decision = $&decision
  setplot $store
  if $decision > 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let latch_offset_mv = 1000 * (low + high) / 2 / gain

print gain common_mode
print offset_mv
print latch_offset_mv
.endc
.end
