* hinread sense amplifier input offset, ramped RBL with the read's EQ and LAT timing
.param mc_mm_switch=1
.option num_threads=1

* Read edges at tt after CLK, from the read timing table (Read timing, tt after the retiming).
* PRE_B rises 0.1 ns before RWL, so RBL is held until RWL here.
.param t_clk=1e-9
.param t_tail={t_clk + 0.64e-9} t_rwl={t_clk + 1.53e-9} t_eq={t_clk + 1.87e-9} t_lat={t_clk + 2.35e-9}
.param t_decide={t_lat + 1.3e-9} t_stop={t_decide + 0.1e-9} edge=80p
.csparam t_lat={t_lat} t_decide={t_decide} t_stop={t_stop}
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
* Its mismatch is drawn apart from xsa, so only the spread of latch_offset_mv over the samples is
* meaningful. The trip point is referred through the pair's gain at LAT, but the pair keeps
* integrating while the latch resolves, so at the present tt edges this share reads about a fifth
* high (Sizing of the sense path, Offset budget).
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
tran 20p $&t_stop
let pair_difference = v(xsa.out) - v(xsa.diode)
let pair_sum = v(xsa.out) + v(xsa.diode)
meas tran difference_plus find pair_difference at=$&t_lat
meas tran sum_plus find pair_sum at=$&t_lat
set difference_plus = $&difference_plus
set sum_plus = $&sum_plus
alterparam rbl_offset=-0.02
reset
tran 20p $&t_stop
let pair_difference = v(xsa.out) - v(xsa.diode)
let pair_sum = v(xsa.out) + v(xsa.diode)
meas tran difference_minus find pair_difference at=$&t_lat
meas tran sum_minus find pair_sum at=$&t_lat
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
  tran 20p $&t_stop
  let output_difference = v(outp) - v(outn)
  meas tran decision find output_difference at=$&t_decide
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
  tran 20p $&t_stop
  let output_difference = v(latch_outp) - v(latch_outn)
  meas tran decision find output_difference at=$&t_decide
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
rusage all
.endc
.end
