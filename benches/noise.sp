* ORPSA noise: sampling network, transfer network and fine comparator, input-referred
* An estimate from .noise: ngspice has no periodic noise analysis. Three separate islands:
* A tracks (S1 and S2 on), B transfers (S1 off, S2 on), C holds fcmp at its integration-phase
* bias, D fires fcmp once for the integration time.

.param vdd=1.8 vref=1.2 vtrim=1.2 vcm=0.8 fclk=240e6

VDDA vdda 0 {vdd}
VREFS vref 0 {vref}
VTRIMS vtrim 0 {vtrim}
VHIGH high 0 {vdd}
VLOW low 0 0

* A: track, input through 200 ohm
VINA ina 0 dc {vcm} ac 1
RINAP ina inap 200
RINAN ina inan 200
XSAP inap xap high vdda 0 bootsw_s
XSAN inan xan high vdda 0 bootsw_s
XTAP xap yap high vdda 0 bootsw_t
XTAN xan yan high vdda 0 bootsw_t
XCCA xap xan low low high low low low low high ca_h3 ca_h2 ca_h1 ca_h0 ca_l3 ca_l2 ca_l1 ca_l0 vref vdda 0 cdac_c
XCFA yap yan low low high low low low low high fa_h3 fa_h2 fa_h1 fa_h0 fa_l3 fa_l2 fa_l1 fa_l0 vref vdda 0 cdac_f
XKCA xap xan high low ka_p ka_n ka_d vdda 0 cmp_c
XKFA yap yan high low low high low low low low kfa_p kfa_n kfa_d vtrim vdda 0 fcmp

* B: transfer, S1 open
VINB inb 0 dc {vcm} ac 1
RINBP inb inbp 200
RINBN inb inbn 200
XSBP inbp xbp low vdda 0 bootsw_s
XSBN inbn xbn low vdda 0 bootsw_s
XTBP xbp ybp high vdda 0 bootsw_t
XTBN xbn ybn high vdda 0 bootsw_t
XCCB xbp xbn low low high low low low low high cb_h3 cb_h2 cb_h1 cb_h0 cb_l3 cb_l2 cb_l1 cb_l0 vref vdda 0 cdac_c
XCFB ybp ybn low low high low low low low high fb_h3 fb_h2 fb_h1 fb_h0 fb_l3 fb_l2 fb_l1 fb_l0 vref vdda 0 cdac_f
XKCB xbp xbn high low kb_p kb_n kb_d vdda 0 cmp_c
XKFB ybp ybn high low low high low low low low kfb_p kfb_n kfb_d vtrim vdda 0 fcmp

* C: fcmp with CLK low, trim at mid code. Its integration nodes are held 0.3 V below VDDA
* for the operating point only (through 1 H), where they sit early in the integration; the
* balanced point alone leaves them near ground with the input pair in triode.
VINC inc 0 dc {vcm} ac 1
VINCN incn 0 {vcm}
XKFC inc incn low high low high low low low low kfc_p kfc_n kfc_d vtrim vdda 0 fcmp
VHOLD hold 0 {vdd - 0.3}
LHOLDP hold xkfc.xcmp.intp 1
LHOLDN hold xkfc.xcmp.intn 1

* D: fcmp fired once from precharge, inputs equal; it sets the integration time
VCLKD clkd 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
XKFD ind ind clkd high low high low low low low kfd_p kfd_n kfd_d vtrim vdda 0 fcmp
VIND ind 0 {vcm}

* decision loads
CKFCP kfc_p 0 20f
CKFCN kfc_n 0 20f
CKFDP kfd_p 0 20f
CKFDN kfd_n 0 20f

.control
op
let gate_on = v(xsap.gate) - v(inap)
let integration_node = v(xkfc.xcmp.intp)
print gate_on integration_node

* A: sampled on X and Y together, integrated over the band the network passes
noise v(xap, xan) vina dec 5 1e4 1e11
* B: sampled on Y when S2 opens
noise v(ybp, ybn) vinb dec 5 1e4 1e11
* C: input-referred density at the balanced point, flat band
noise v(xkfc.xcmp.intp, xkfc.xcmp.intn) vinc dec 10 1e7 1e9

* D: integration time, from the internal clock rising to the integration nodes one threshold down;
* island C's holds become plain shorts, so it stays still
alter lholdp 1e-12
alter lholdn 1e-12
tran 5p 2n
let half = v(vdda)[0] / 2
let low_int = v(vdda)[0] - 0.45
meas tran t_start when v(xkfd.xcmp.ck)=$&half rise=1
meas tran t_int_end when v(xkfd.xcmp.intp)=$&low_int fall=1

let sampling_noise_mv = 1e3 * noise2.onoise_total
let transfer_noise_mv = 1e3 * noise4.onoise_total
let comparator_density_nv = 1e9 * noise5.inoise_spectrum[10]
let t_int_ps = 1e12 * (t_int_end - t_start)
let comparator_noise_mv = comparator_density_nv * 1e-6 / sqrt(2 * t_int_ps * 1e-12)
let input_noise_mv = sqrt(sampling_noise_mv^2 + transfer_noise_mv^2 + comparator_noise_mv^2)
print sampling_noise_mv transfer_noise_mv comparator_density_nv t_int_ps comparator_noise_mv input_noise_mv
.endc
.end
