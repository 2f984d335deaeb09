* Noise figure of a matched 6.02 dB resistive pad, as simulated and referred to 290 K.
*
* A 50 ohm source (rs) drives a matched T pad (voltage ratio 1/2: series 50/3 ohm, shunt
* 200/3 ohm) into a noiseless 50 ohm load. ngspice holds the source resistor at the circuit
* temperature, so the simulated factor F_sim is the pad's loss at any temperature;
* F_290 = 1 + (F_sim - 1) * T/290 refers the source to 290 K.
*
* Run:  ngspice -b pad.sp                  (27 C)
*       ngspice -b -D temp_c=125 pad.sp    (125 C)

vs  in  0   dc 0 ac 1
rs  in  a   50
r1  a   m   16.6666667
r2  m   0   66.6666667
r3  m   out 16.6666667
rl  out 0   50 noisy=0

* circuit temperature in C as a node voltage, read after the operating point
btk tk  0   v = temper
rtk tk  0   1k noisy=0

.options temp=27
.noise v(out) vs lin 1 24g 24g

.control
set num_threads=1
if $?temp_c
  option temp=$temp_c
end
* T in kelvin from the circuit itself, |Av| from vs to out by .ac, then the noise run
op
let tk = v(tk) + 273.15
ac lin 1 24g 24g
let av = mag(v(out))
run
* F_sim = onoise^2 / (|Av|^2 4 k T Rs), Rs = 50 ohm held at T by ngspice
let kb = 1.380649e-23
let f_sim = onoise_spectrum^2 / (ac1.av^2 * 4 * kb * op1.tk * 50)
let f_290 = 1 + (f_sim - 1) * op1.tk / 290
let nf_sim_db = 10 * log10(f_sim)
let nf_290k_db = 10 * log10(f_290)
echo "temp_k = $&op1.tk"
echo "av = $&ac1.av"
echo "nf_sim_db = $&nf_sim_db"
echo "nf_290k_db = $&nf_290k_db"
.endc
.end
