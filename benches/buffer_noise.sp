Daeref buffer noise: the buffer alone in unity gain with 10 pF, input through the tap's source resistance
* ============================================================
* buffer_noise.sp  buffer output noise, 10 Hz to 1 MHz
* ============================================================
* The input is a 400 mV source through 212 kohm (the tap's resistance at code 16) rather than the tap, so
* the core's own noise stays out. ib comes from the macro's own bias chain. The "buf" figures sum the
* buffer's devices only, and Rtap and the bias chain (rest) are printed apart.

* supply and bias chain
Vsup vsrc 0 dc {vdd}
Rsup vsrc vl 10
Lsup vl vdd 1n
.include benches/inc/trim16.inc
xsu   vdd 0 vbp va              daeref_startup
xcore vdd 0 vbp vbp va vtop     daeref_core
xbias vdd 0 vbp ibb             daeref_bias
Vib   ib ibb 0
xtrim vdd 0 vtop vtap trim0 trim1 trim2 trim3 trim4 daeref_trim

* buffer under test
xbuf  inp vref vref vdd 0 ib    daeref_buffer
Cload vref 0 10p

* input source; .noise needs its ac value for the operating point
Vin   vs 0 dc 0.4 ac 1
Rtap  vs inp 212k

.control
op
let ib_ua   = i(vib)*1e6
let vref_mv = v(vref)*1e3
echo "ib_ua = $&ib_ua"
echo "vref_mv = $&vref_mv"
let ok = (ib_ua gt 2) & (ib_ua lt 3) & (abs(vref_mv - 400) lt 5)
if ok = 0
  echo "error: buffer_noise operating point is not the working one"
  quit 1
end

noise v(vref) vin dec 40 10 1meg 1
setplot noise1

* device groups, squared densities
* A device added to the buffer must join a group here, or its noise is counted in rest.
let pair  = onoise_n.xbuf.xm1.nsg13_lv_pmos^2 + onoise_n.xbuf.xm2.nsg13_lv_pmos^2
let sinks = onoise_n.xbuf.xm3.nsg13_lv_nmos^2 + onoise_n.xbuf.xm4.nsg13_lv_nmos^2
let casc  = onoise_n.xbuf.xm5.nsg13_lv_nmos^2 + onoise_n.xbuf.xm6.nsg13_lv_nmos^2
let loads = onoise_n.xbuf.xm7.nsg13_lv_pmos^2 + onoise_n.xbuf.xm8.nsg13_lv_pmos^2
let vbias = onoise_n.xbuf.xmb.nsg13_lv_pmos^2 + onoise_n.xbuf.xmt.nsg13_lv_pmos^2
let vbias = vbias + onoise_n.xbuf.xmbc.nsg13_lv_pmos^2 + onoise_n.xbuf.xm21.nsg13_lv_nmos^2
let vbias = vbias + onoise_n.xbuf.xrb1.nr1^2 + onoise_n.xbuf.xrb2.nr1^2 + onoise_n.xbuf.xrb3.nr1^2
let stage2 = onoise_n.xbuf.xm9.nsg13_lv_pmos^2 + onoise_n.xbuf.xm10.nsg13_lv_nmos^2
let stage2 = stage2 + onoise_n.xbuf.xm11.nsg13_lv_nmos^2 + onoise_n.xbuf.xm12.nsg13_lv_pmos^2
let stage2 = stage2 + onoise_n.xbuf.xra.nr1^2
let stage3 = onoise_n.xbuf.xm13.nsg13_lv_nmos^2 + onoise_n.xbuf.xm14.nsg13_lv_pmos^2
let stage3 = stage3 + onoise_n.xbuf.xmsw.nsg13_lv_pmos^2 + onoise_n.xbuf.xmpu.nsg13_lv_pmos^2
let buf   = pair + sinks + casc + loads + vbias + stage2 + stage3
let rtap  = onoise_rtap^2
let vout   = onoise_spectrum^2
let rest  = vout - buf - rtap

* densities at 10 Hz, 1 kHz, 100 kHz, 1 MHz (grid points of dec 40)
let vn_10_nv       = sqrt(vout[0])*1e9
let vn_1k_nv       = sqrt(vout[80])*1e9
let vn_100k_nv     = sqrt(vout[160])*1e9
let vn_1m_nv       = sqrt(vout[200])*1e9
let vn_buf_10_nv   = sqrt(buf[0])*1e9
let vn_buf_1k_nv   = sqrt(buf[80])*1e9
let vn_buf_100k_nv = sqrt(buf[160])*1e9
let vn_buf_1m_nv   = sqrt(buf[200])*1e9

* integrals, 10 Hz to 1 MHz
let last = length(vout) - 1
let i_vout    = integ(vout)
let i_buf    = integ(buf)
let i_rtap   = integ(rtap)
let i_rest   = integ(rest)
let i_pair   = integ(pair)
let i_sinks  = integ(sinks)
let i_casc   = integ(casc)
let i_loads  = integ(loads)
let i_vbias  = integ(vbias)
let i_stage2 = integ(stage2)
let i_stage3 = integ(stage3)
let total_uvrms  = sqrt(i_vout[last])*1e6
let buf_uvrms    = sqrt(i_buf[last])*1e6
let rtap_uvrms   = sqrt(i_rtap[last])*1e6
let rest_uvrms   = sqrt(abs(i_rest[last]))*1e6
let pair_uvrms   = sqrt(i_pair[last])*1e6
let sinks_uvrms  = sqrt(i_sinks[last])*1e6
let casc_uvrms   = sqrt(i_casc[last])*1e6
let loads_uvrms  = sqrt(i_loads[last])*1e6
let bias_uvrms   = sqrt(i_vbias[last])*1e6
let stage2_uvrms = sqrt(i_stage2[last])*1e6
let stage3_uvrms = sqrt(i_stage3[last])*1e6

* report
echo "vn_10_nv = $&vn_10_nv"
echo "vn_1k_nv = $&vn_1k_nv"
echo "vn_100k_nv = $&vn_100k_nv"
echo "vn_1m_nv = $&vn_1m_nv"
echo "vn_buf_10_nv = $&vn_buf_10_nv"
echo "vn_buf_1k_nv = $&vn_buf_1k_nv"
echo "vn_buf_100k_nv = $&vn_buf_100k_nv"
echo "vn_buf_1m_nv = $&vn_buf_1m_nv"
echo "total_uvrms = $&total_uvrms"
echo "buf_uvrms = $&buf_uvrms"
echo "rtap_uvrms = $&rtap_uvrms"
echo "rest_uvrms = $&rest_uvrms"
echo "pair_uvrms = $&pair_uvrms"
echo "sinks_uvrms = $&sinks_uvrms"
echo "casc_uvrms = $&casc_uvrms"
echo "loads_uvrms = $&loads_uvrms"
echo "bias_uvrms = $&bias_uvrms"
echo "stage2_uvrms = $&stage2_uvrms"
echo "stage3_uvrms = $&stage3_uvrms"
.endc
.end
