*ng_script
* IF, RF BASE AND BUFFER INPUT OF ONE SETTLED RUN
* The deck names the run in the variable run, which names its two files. It sets report_tail on the
* run whose tail current is printed, so that each figure is printed once.
save v(ifp) v(ifn) v(xdut.bp) v(xdut.bn) v(xdut.loadp) v(xdut.loadn) @q.xdut.xcore.xq11.qnpn13g2[ic] @q.xdut.xcore.xq12.qnpn13g2[ic]
tran 0.5p 77n 0 20p uic
wrdata {$run}.txt v(ifp)-v(ifn) v(xdut.bp)-v(xdut.bn) v(xdut.loadp)-v(xdut.loadn)
echo "arf $&arf" > {$run}_stimulus.txt

if $?report_tail
  let tail = @q.xdut.xcore.xq11.qnpn13g2[ic] + @q.xdut.xcore.xq12.qnpn13g2[ic]
  meas tran tail_a avg tail from=73n to=77n
  let tail_ma = 1e3*tail_a
  print tail_ma
end
