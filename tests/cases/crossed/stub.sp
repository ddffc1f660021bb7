* stand-in for a crossed deck: one RC step, the crossing's vdd, rscale and cscale
V1 in 0 pulse(0 {vdd} 0.1n 10p 10p 1n 2n)
R1 in out {1k*rscale}
C1 out 0 {100f*cscale}

.tran 1p 1n
.csparam tran_stop=1n

.control
run
* end-of-run check: a transient that stops early can still exit 0
let tran_end = time[length(time) - 1]
if tran_end lt tran_stop - 1e-15
  echo transient ended at $&tran_end s before its stop time
  quit 1
end
let out_end = v(out)[length(time) - 1]
print out_end
echo analysis_done
.endc
.end
