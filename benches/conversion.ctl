*ng_script
* IF, RF BASE, BUFFER INPUT AND TAIL OF ONE RUN
* The deck names the run in the variable run, which names its two files. The post script reads the
* figures over two IF periods from 3 ns after the LO start, and checks that they have settled.
save v(ifp) v(ifn) v(xdut.bp) v(xdut.bn) v(xdut.loadp) v(xdut.loadn) @q.xdut.xcore.xq11.qnpn13g2[ic] @q.xdut.xcore.xq12.qnpn13g2[ic]
let tran_stop = lo_delay + 7e-9
tran 0.5p $&tran_stop 0 20p uic
let tail = @q.xdut.xcore.xq11.qnpn13g2[ic] + @q.xdut.xcore.xq12.qnpn13g2[ic]
wrdata {$run}.txt v(ifp)-v(ifn) v(xdut.bp)-v(xdut.bn) v(xdut.loadp)-v(xdut.loadn) tail
echo "arf $&arf" > {$run}_stimulus.txt
echo "lo_delay $&lo_delay" >> {$run}_stimulus.txt
