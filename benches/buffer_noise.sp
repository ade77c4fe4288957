Daeref buffer noise: the buffer alone in unity gain with 10 pF, input held by the tap's resistance and 3 pF
* ============================================================
* buffer_noise.sp  buffer output noise, 10 Hz to 1 MHz
* ============================================================
* The extracted buffer's devices are renumbered, so its share is the output noise less that of the two bench
* parts (Rtap and the bias sink's resistor), not a sum by device.

* supply
Vsup  vsrc 0    dc {vdd}
Rsup  vsrc vl   10
Lsup  vl   vdd  1n

* bias sink, 2.5 uA
* 20 Mohm is a quiet stand-in for the bias generator's cascoded sink.
Vib   ib   ibs  0
Iib   ibs  0    2.5u
Rib   ibs  0    20Meg

* buffer and load
xbuf  inp  vref vref vdd 0 ib   daeref_buffer
Cload vref 0    10p

* input as the ladder holds it at code 16: its resistance, filter cap and wire estimate
* .noise needs the AC value for its operating point.
Vin   vs   0    dc 0.4 ac 1
Rtap  vs   inp  212k
XCf   inp  0    cap_cmim w=44.5u l=44.5u
Cw    inp  0    20f

.control
* operating point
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

* output density
noise v(vref) vin dec 40 10 1meg 1
setplot noise1

* squared densities
let vout = onoise_spectrum^2
let rtap = onoise_rtap^2
let rib  = onoise_rib^2
let buf  = vout - rtap - rib

* spot densities on the dec 40 grid
let vn_10_nv       = sqrt(vout[0])*1e9
let vn_1k_nv       = sqrt(vout[80])*1e9
let vn_100k_nv     = sqrt(vout[160])*1e9
let vn_1m_nv       = sqrt(vout[200])*1e9
let vn_buf_10_nv   = sqrt(buf[0])*1e9
let vn_buf_1k_nv   = sqrt(buf[80])*1e9
let vn_buf_100k_nv = sqrt(buf[160])*1e9
let vn_buf_1m_nv   = sqrt(buf[200])*1e9

* integrals, 10 Hz to 1 MHz
let last        = length(vout) - 1
let i_vout      = integ(vout)
let i_buf       = integ(buf)
let i_rtap      = integ(rtap)
let i_rib       = integ(rib)
let total_uvrms = sqrt(i_vout[last])*1e6
let buf_uvrms   = sqrt(i_buf[last])*1e6
let rtap_uvrms  = sqrt(i_rtap[last])*1e6
let rib_uvrms   = sqrt(i_rib[last])*1e6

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
echo "rib_uvrms = $&rib_uvrms"
.endc
.end
