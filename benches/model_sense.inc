* MODEL NOISE OF THE SENSING STAGE
* the sensing inverter held at its DC trip in the discharge phase, loaded by the restore block;
* KLU gives wrong noise, so the sparse solver is used
.option sparse
Vdd vdd 0 {vdd}
Vrbl rbl 0 {vdd} ac 1
Ven en 0 {vdd}
xsense rbl sns vdd 0 rrm_sense
xrestore sns en 0 pd_r clk_r restore_snsb vdd 0 rrm_restore

.control
set num_threads=1
dc vrbl 0 2 1m
let half = v(vdd)[0]/2
meas dc trip find v(rbl) when v(sns)=half
let slope = deriv(v(sns))
meas dc gain find slope at=$&trip
let droop = v(vdd)[0] - trip
echo "sense_droop_v = $&droop"
echo "sense_gain = $&gain"
alter vrbl dc=$&trip
noise v(sns) vrbl dec 20 1k 100g
setplot noise2
echo "sense_onoise_total = $&onoise_total"
* RUN TIME
echo "run time simulated none"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
