Lyncet behavioural loop, for debugging the lock bench
* Debugging only: every block here is ideal, so no sign-off figure may come from this deck.

.param vdd=1.8 fref=25e6 ratio=32 step=4n
.param ip=220u rp=1.6k cp=3.3p ii=55u ci=20p
.param f0=800e6 kvp=1.1e9 kvi=350e6 vmid=0.85

* reference, starting a phase step ahead of the feedback
vref ref 0 pulse(0 {vdd} {1/fref - step} 50p 50p {0.5/fref} {1/fref})

* oscillator phase in cycles, and the divider as a square wave of phase / ratio
bphase 0 phase i = {f0} + {kvp}*(v(vp) - {vmid}) + {kvi}*(v(vi) - {vmid})
cphase phase 0 1 ic=0
* FB stays low through the first half cycle, so its first rising edge comes one reference period in
bfb fb 0 v = {vdd} * (sin(2*pi*v(phase)/{ratio}) > 0 && v(phase) > {ratio}/2 ? 1 : 0)

* tristate detector with 200 ps reset delay
aref [ref fb] [refd fbd] adc
.model adc adc_bridge(in_low=0.9 in_high=0.9)
aup one refd zero reset_up upd upbd ff
adn one fbd zero reset_dn dnd dnbd ff
.model ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p)
aone one high
.model high d_pullup
azero zero low
.model low d_pulldown
aand [upd dnd] rst and
.model and d_and(rise_delay=200p fall_delay=200p)
abuf1 rst reset_up buf
abuf2 rst reset_dn buf
.model buf d_buffer(rise_delay=1p fall_delay=1p)
adac [upd dnd] [up dn] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* pumps, Rp and Cp to VMID, Ci
vmid vmid 0 {vmid}
bpp vmid vp i = {ip} * (v(up) - v(dn))
rp vp vmid {rp}
.ic v(vp)={vmid}
cp vp vmid {cp} ic=0
bpi 0 vi i = {ii} * (v(up) - v(dn))
ci vi 0 {ci} ic={vmid}

.control
set num_threads=1
tran 10p 2.1u 0 10p uic
wrdata behavioural v(ref) v(fb) v(vi) v(vp)
.endc
.end
