* Lyncet ring: tuning range, top of the lock range and an opened band bit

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

* Start and length of every run. A run is read a count of cycles after the swing first passes swing_level,
* because the ring can sit on its balanced operating point for over 13 ns at ss and -40 C. The run halts now and
* then to count the rising edges of OUTP - OUTN since then, and ends once there are run_edges of them or at
* bound_cycles periods of its guess; a ring that never starts leaves a run with no swing, which the post refuses.
let swing_level = 0.4
let run_edges = 17
let bound_cycles = 60

* Every band at VI 0.45, 0.85 and 1.25 V, from the slowest band up, then band 0 at VI 1.2 V, the top of the
* lock range. Each run's period guess is the last run's period, a band's first level takes the first level of
* its slower neighbour, and the top takes band 0 at VI 0.85 V. The first guess is band 15's period at tt.
compose vi_levels values 0.45 0.85 1.25
let guess = 4n
let band_period = 0
let top_period = 0
let run = 0
while run lt 49
  let band = 15 - floor(run / 3)
  let index = run % 3
  let vi_level = vi_levels[index]
  if run = 48
    let band = 0
    let vi_level = 1.2
    let guess = top_period
  end
  let bit0 = level * (band % 2)
  let bit1 = level * (floor(band / 2) % 2)
  let bit2 = level * (floor(band / 4) % 2)
  let bit3 = level * (floor(band / 8) % 2)
  alter @vband0[pwl] = [ 0 $&bit0 1u $&bit0 ]
  alter @vband1[pwl] = [ 0 $&bit1 1u $&bit1 ]
  alter @vband2[pwl] = [ 0 $&bit2 1u $&bit2 ]
  alter @vband3[pwl] = [ 0 $&bit3 1u $&bit3 ]
  alter vvi dc = $&vi_level

  * about 60 points a cycle
  let step = 13p + 1.2p * band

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
  if run lt 48
    wrdata run_{$&band}_{$&index} v(outp) v(outn) v(clkout) ring_current clkbuf_current v(vi) v(band3) v(band2) v(band1) v(band0)
    if index = 0
      let band_period = guess
    end
    if band = 0 & index = 1
      let top_period = guess
    end
    if index = 2
      let guess = band_period
    end
    echo finished band $&band at VI $&vi_level V
  else
    wrdata run_top v(outp) v(outn) v(clkout) ring_current clkbuf_current v(vi) v(band3) v(band2) v(band1) v(band0)
    echo finished the top of the lock range
  end
  let run = run + 1
end

* Band 8 to band 0 at 20 ns, bit 3 opened through its buffer, then 400 ns in band 0 at VI 1.2 V.
* A 15 ps step keeps 50 points a cycle at the fastest corner.
alter @vband3[pwl] = [ 0 $&level 20n $&level 20.1n 0 ]
tran 15p 420n 0 15p
wrdata open_bit v(outp) v(outn) v(vi) v(band3) v(band2) v(band1) v(band0)
echo finished the opened band bit

* cost of the whole bench
rusage time tranpoints
.endc

.end
