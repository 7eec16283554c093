* Lyncet ring floor: the slowest band at the lowest VI

* Corner; signoff sets vdd and the temperature
.param vdd=1.8
.csparam supply={vdd}

* Models and cells for a run by hand; signoff drops these lines and supplies its own. Point SPICE_USERINIT_DIR
* at a signoff run's spice folder for such a run, because without that .spiceinit's compatibility mode the ring
* runs 2 to 4 % off. The runs are written to the current folder.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.subckt ring VDD VSS VI VP BAND3 BAND2 BAND1 BAND0 IRING OUTP OUTN
.include ../build/xschem/ring.spice
.ends
.subckt clkbuf VDD VSS OUTP OUTN DIVCK CLKOUT
.include ../build/xschem/clkbuf.spice
.ends
.subckt bias VDD VSS EN IRING IPU IIU VMID
.include ../build/xschem/bias.spice
.ends

* Ring with its bias, band drivers and loop loads
.include ring_circuit.spice

.control
set num_threads=1
let level = supply

* Start and length of the run, as in the whole bench: read a count of cycles after the swing first passes
* swing_level, the run ending once run_edges rising edges have followed or at bound_cycles periods of its guess
let swing_level = 0.4
let run_edges = 17
let bound_cycles = 60

* Band 15 at VI 0.45 V, the whole bench's first run, from the same guess of band 15's period at tt
let band = 15
let vi_level = 0.45
let guess = 4n
alter @vband0[pwl] = [ 0 $&level 1u $&level ]
alter @vband1[pwl] = [ 0 $&level 1u $&level ]
alter @vband2[pwl] = [ 0 $&level 1u $&level ]
alter @vband3[pwl] = [ 0 $&level 1u $&level ]
alter vvi dc = $&vi_level
let step = 31p

* run to the count of edges after the start
let bound = bound_cycles * guess
let first_check = floor(guess / step)
let started = 0
let edges = 0
let running = 1
delete all
* The first halt counts time points, since ngspice refuses a stop at a time that lies before the end
* of the halted run before this one.
stop after $&first_check
tran $&step $&bound 0 $&step
while running
  let points = length(time)
  let now = time[points - 1]
  let difference = v(outp) - v(outn)
  if started = 0
    if vecmax(abs(difference)) ge swing_level
      let started = 1
      let start = vecmin(time + (abs(difference) lt swing_level))
    end
  end
  if started
    let high = difference gt 0
    let rising = high[1,points - 1] * (1 - high[0,points - 2]) * (time[1,points - 1] gt start)
    let edges = floor(mean(rising) * (points - 1) + 0.5)
    let edge_times = rising * time[1,points - 1]
    if edges ge 3
      let guess = (vecmax(edge_times) - vecmin(edge_times + (1 - rising))) / (edges - 1)
    end
  end
  let running = (edges lt run_edges) & (now lt bound * 0.999999)
  if running
    let check = now + guess * (1 + started * (2 + (edges ge 3) * (run_edges - edges - 3)))
    delete all
    stop when time > $&check
    resume
  end
end
delete all
if started = 0
  echo the ring did not start in band $&band at VI $&vi_level V within $&bound s
end

let ring_current = -i(vring_supply)
let clkbuf_current = -i(vclkbuf_supply)
wrdata run_15_0 v(outp) v(outn) v(clkout) ring_current clkbuf_current v(vi) v(band3) v(band2) v(band1) v(band0)
echo finished band 15 at VI 0.45 V
rusage time tranpoints
.endc

.end
