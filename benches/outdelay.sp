outbuf delay at a collapsed core rail
.include ../cells/outbuf.sp

* supplies
vdda vdda 0 {vdd}
vddc vddc 0 0.6

* rst_req from ready: 1 ns edge through the keeper-level source impedance
vreq reqsrc 0 pwl(0 0 10n 0 11n {vdd})
rreq reqsrc rst_req 10k

xbuf vdda 0 vddc rst_req rst_n outbuf

* load: one sg13g2_buf_4 input and 100 fF
xload nload rst_n vddc 0 sg13g2_buf_4
cload rst_n 0 100f

.control
set num_threads=1
tran 10p 60n
let half_vdda = v(vdda)[0]/2
let half_vddc = v(vddc)[0]/2
meas tran tstart when v(rst_req)=$&half_vdda rise=1
meas tran tfall when v(rst_n)=$&half_vddc fall=1
let delay = (tfall - tstart)*1e9
let rst_n_start = v(rst_n)[0]
echo "rst_n start level $&rst_n_start V"
echo "delay_ns = $&delay"
.endc
.end
