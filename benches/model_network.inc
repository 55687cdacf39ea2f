* network of one biquad at 2.11 MHz and every code, its amplifier left out
* The deck places the biquad as xdut with its amplifier ports on cm and its bias
* input on 0. Left unbiased, the amplifier touches the network only through the
* passive common-mode sense at outp, and the operating point needs no gmin stepping.

* supply, bias and mid-supply
vdd vdd 0 {vdd}
ibias ibias 0 dc 20u
xbias ibias ib1 ib2 vocm vdd 0 bias
vcm cm 0 {vdd/2}

* code through kit buffers
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0
vcode4 code4 0 dc 0
vcode5 code5 0 dc 0
xdrv0 code0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_1
xdrv1 code1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
xdrv2 code2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_1
xdrv3 code3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_1
xdrv4 code4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_1
xdrv5 code5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_1

* every network node held at mid-supply, the node under test driven in anti-phase
vinp inp cm dc 0 ac 0
vinn inn cm dc 0 ac 0 180
vxp xp cm dc 0 ac 0
vxn xn cm dc 0 ac 0 180
voutp outp cm dc 0 ac 0
voutn outn cm dc 0 ac 0 180
vsump sump cm dc 0 ac 0
vsumn sumn cm dc 0 ac 0 180

.control
set num_threads=1
save v(vdd) i(vinp) i(vinn) i(vxp) i(vxn) i(voutp) i(voutn) i(vsump) i(vsumn)
op
let supply = v(vdd)
set supply_level = "$&supply"

* the admittance columns of X and the sum node, which are all that the model reads
set code = 0
repeat 64
  .include $ROOT/benches/set_code.inc
  foreach drive x sum
    alter v{$drive}p acmag=1
    alter v{$drive}n acmag=1
    ac lin 1 2.11meg 2.11meg
    foreach node x out sum in
      * i(v) flows from the node into its source, so the current driven in is -i(v)
      let admittance = (i(v{$node}n)-i(v{$node}p))/2
      let conductance = real(admittance)
      let susceptance = imag(admittance)
      echo "network $code $drive $node $&conductance $&susceptance"
    end
    alter v{$drive}p acmag=0
    alter v{$drive}n acmag=0
    destroy
  end
  let nextcode = $code + 1
  set code = "$&nextcode"
end
.endc
