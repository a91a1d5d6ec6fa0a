* With ngspice's default truncation-error tolerance (trtol 7) the steps across a pulse reach 30 ps and the
* far-end peaks read about 5% high, and with the package trtol 2 still read them 4 to 8% high. trtol 0.25
* from 150 ps to 1.15 ns after each rising trigger edge read them within 0.41% of a 2 ps step ceiling in
* the amp testbench at tt. The windows now run to 1.45 ns, so that they also cover the far-end pulse's
* top at the slow corners. Each window opens and closes
* at the first step past a stop time, because a stop on an exact time was missed once at ff_cold. The
* windows follow t0 = 1 ns and one trigger every @PERIOD@ s. The group run takes them from here, and
* benches/amp.sp carries the same windows in its own control section.
let open = 1.15e-9
stop when time > $&open
run
let slot = 0
while slot < @SLOTS@
  delete all
  option trtol=0.25
  let close = open + 1.3e-9
  stop when time > $&close
  resume
  delete all
  option trtol=7
  let slot = slot + 1
  let open = open + @PERIOD@
  if slot < @SLOTS@
    stop when time > $&open
  end
  resume
end
