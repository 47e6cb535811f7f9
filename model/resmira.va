// Resmira behavioural model: the bench coil and the front end, one section a block.
// Parameters come from block simulations at a corner (model/fit.py); the defaults are
// its tt fit with the extracted TIA.

`include "constants.vams"
`include "disciplines.vams"

// x between lo and hi: straight inside, softplus corners of width w. The softplus is
// written so that exp never sees a large argument, because Newton's early guesses do.
`define SOFTPLUS(u, w) (max((u), 0.0) + (w)*ln(1.0 + exp(-abs(u)/(w))))
// A slope of 1e-3 is left outside, so Newton still sees the loop from a clipped guess.
`define CLAMP(x, lo, hi, w) ((x) - 0.999*(`SOFTPLUS((x) - (hi), w) - `SOFTPLUS((lo) - (x), w)))

// Two-pole amplifier as RC sections. Stage one is a limited transconductance into r1 and
// c1 (A0, dominant pole, slew = imax1/c1); stage two is the second pole, and the output
// is its voltage behind rout. A clipped output stage is a switch on its rail, so the
// output current is held between the two clip lines (rail less swing, through rclip).
// A tanh current limit stalled the operating point, so these limits are straight lines
// with softplus corners. Stage one is clamped OVERDRIVE past the rails, far enough for
// the clip line and not rout to set a clipped output, and the clamp takes its whole
// current within about WINDUP: a fixed 1 mS let a slow stage one (c1 of 200 pF) wind up
// by volts and leave the rail late.
// The nfet pair's tail starves with its inputs below vcm_min, and stage one with it. A
// thousandth of it is kept, so Newton still sees the loop from a guess near ground.
// Starved, the TIA's stage one settles within T_STARVED towards rest, where its output
// parks at power-up while the coil holds inn near ground, and its gain falls away. Its
// current limit rises with its conductance, so it swings as far as before: one that
// could move only millivolts about rest lost Newton the loop. The small amplifiers keep
// r1 alone (T_KEEP): pulled to ground when starved, the driver sat further from its
// transistors at power-up.
`define AMPLIFIER(vp, vn, s1, s2, o, a0, f1, f2, slew, swing_lo, swing_hi, rout, rclip_lo, rclip_hi, vcm_min, rest, t_rest) \
    tail = `FLOOR + (1.0 - `FLOOR)*0.5*(1.0 + tanh((V(vp, vss) - (vcm_min))/`W_INPUT)); \
    c1 = 1.0/(`M_TWO_PI*(f1)*`R_STAGE1); \
    gs1 = 1.0/`R_STAGE1 + (1.0 - tail)*c1/(t_rest); \
    gm1 = tail*(a0)/`R_STAGE1; \
    imax1 = tail*(slew)*c1*gs1*`R_STAGE1; \
    lo = V(vss) + (swing_lo); \
    hi = V(vdd) - (swing_hi); \
    I(s1, vss) <+ -imax1*tanh(gm1*V(vp, vn)/(imax1 + `I_LEAK)) + (V(s1, vss) - (1.0 - tail)*(rest))*gs1 + c1*ddt(V(s1, vss)); \
    I(s1, vss) <+ max(`G_CLAMP, imax1/`WINDUP)*(`SOFTPLUS(V(s1) - hi - `OVERDRIVE, `W_CLAMP) - `SOFTPLUS(lo - `OVERDRIVE - V(s1), `W_CLAMP)); \
    I(s2, vss) <+ V(s2, s1)/`R_STAGE2 + ddt(V(s2, vss))/(`M_TWO_PI*(f2)*`R_STAGE2); \
    drive = (`CLAMP(V(s2), lo - `OVERDRIVE, hi + `OVERDRIVE, `W_CLAMP) - V(o))/(rout); \
    I(o, vss) <+ -`CLAMP(drive, (lo - V(o))/(rclip_lo), (hi - V(o))/(rclip_hi), `W_CLAMP/(rout));

`define R_STAGE1 1.0e6
`define R_STAGE2 1.0e3
`define G_CLAMP 1.0e-3
`define W_CLAMP 0.01
`define OVERDRIVE 0.3
`define WINDUP 0.03
`define W_INPUT 0.02
`define I_LEAK 1.0e-15
`define FLOOR 1.0e-3
`define T_STARVED 1.0e-7
`define T_KEEP 1.0

module resmira_coil(pri, iin);
    inout pri, iin;
    electrical pri, iin;
    electrical sec, coil, blk;

    parameter real lsec = 50e-6 from (0:inf);
    parameter real turns = 1000 from (0:inf);
    parameter real rcoil = 1.0 from (0:inf);
    parameter real cself = 100e-12 from [0:inf);
    parameter real cblock = 47e-6 from (0:inf);
    parameter real resr = 10e-3 from (0:inf);

    branch (pri) primary;
    branch (sec) secondary;

    analog begin
        // one primary turn on 1000, k = 1
        V(primary) <+ lsec/(turns*turns)*ddt(I(primary)) + lsec/turns*ddt(I(secondary));
        V(secondary) <+ lsec/turns*ddt(I(primary)) + lsec*ddt(I(secondary));

        // winding, self-capacitance, blocking capacitor
        I(sec, coil) <+ V(sec, coil)/rcoil + white_noise(4.0*`P_K*$temperature/rcoil, "coil");
        I(coil) <+ cself*ddt(V(coil));
        I(coil, blk) <+ cblock*ddt(V(coil, blk));
        I(blk, iin) <+ V(blk, iin)/resr;
    end
endmodule

module resmira(vdd, vss, iin, out, g5, g4, g3, g2, g1, g0, p3, p2, p1, p0);
    inout vdd, vss, iin, out;
    input g5, g4, g3, g2, g1, g0, p3, p2, p1, p0;
    electrical vdd, vss, iin, out, g5, g4, g3, g2, g1, g0, p3, p2, p1, p0;
    electrical vmid, vmid_tia, tia_inp, tia_s1, tia_s2, tia_out;
    electrical ph_cin, ph_vg, ph_s1, ph_s2, ph_out;
    electrical dr_vg, dr_s1, dr_s2, drv;

    // supply and references
    parameter real idd = 0.0020378 from [0:inf);
    parameter real r_mid = 3.0041e+05 from (0:inf);
    parameter real c_mid = 4.1449e-10 from (0:inf);
    parameter real r_ref = 3.0493e+07 from (0:inf);
    parameter real c_ref = 2.042e-10 from (0:inf);
    parameter real vmid_tia_noise = 1.6421 from [0:inf);

    // TIA amplifier
    parameter real tia_a0 = 1.8166e+05 from (0:inf);
    parameter real tia_f1 = 711.14 from (0:inf);
    parameter real tia_f2 = 1.0128e+08 from (0:inf);
    parameter real tia_slew = 2.3967e+07 from (0:inf);
    // swing: each rail's distance at no output current, and the resistance behind the output there
    parameter real tia_swing_lo = 0.00048339 from (-1:1);
    parameter real tia_swing_hi = -0.0091007 from (-1:1);
    parameter real tia_rclip_lo = 3.7566 from (0:inf);
    parameter real tia_rclip_hi = 49.347 from (0:inf);
    parameter real tia_vcm_min = 0.345 from [0:inf);
    parameter real tia_rest = 0.5566 from [0:inf);
    parameter real tia_rout = 61.374 from (0:inf);
    parameter real tia_white = 3.1855e-09 from [0:inf);
    parameter real tia_corner = 12305 from [0:inf);

    // gain ladder (siemens: base and each bit's branch) and Cf
    parameter real g_base = 0.00065379 from [0:inf);
    parameter real g_bit0 = 4.0726e-06 from [0:inf);
    parameter real g_bit1 = 8.1454e-06 from [0:inf);
    parameter real g_bit2 = 1.6291e-05 from [0:inf);
    parameter real g_bit3 = 3.2581e-05 from [0:inf);
    parameter real g_bit4 = 6.5162e-05 from [0:inf);
    parameter real g_bit5 = 0.00013032 from [0:inf);
    parameter real cf = 3.358e-11 from [0:inf);
    // C_in with the rest of inn's capacitance to vss, and the pair's from inn to vmid_tia
    parameter real c_in = 1.4184e-10 from [0:inf);
    parameter real c_pair = 3.0177e-12 from [0:inf);

    // phase stage: high-pass in, Rfb with C0 and the bank (farads a bit)
    parameter real ph_cin_f = 4.4639e-10 from (0:inf);
    parameter real ph_rin = 2.0002e+05 from (0:inf);
    parameter real ph_rfb = 1.9999e+05 from (0:inf);
    parameter real ph_c0 = 5.1414e-13 from [0:inf);
    parameter real c_bit0 = 5.897e-14 from [0:inf);
    parameter real c_bit1 = 1.1794e-13 from [0:inf);
    parameter real c_bit2 = 2.3588e-13 from [0:inf);
    parameter real c_bit3 = 4.7176e-13 from [0:inf);
    parameter real phase_noise = 1.0729 from [0:inf);

    // phase and driver amplifiers
    parameter real dr_a0 = 8000.4 from (0:inf);
    parameter real dr_f1 = 6150.6 from (0:inf);
    parameter real dr_f2 = 1e+10 from (0:inf);
    // Both small amplifiers take the driver's slew and the mean of their output resistances.
    // They are not fitted for clipping: their swing is the TIA's and nothing limits their current.
    parameter real amp_slew = 5.1181e+07 from (0:inf);
    parameter real amp_rout = 320.84 from (0:inf);
    parameter real amp_vcm_min = 0.39 from [0:inf);
    parameter real ph_a0 = 7636 from (0:inf);
    parameter real ph_f1 = 6448.5 from (0:inf);
    parameter real ph_f2 = 1e+10 from (0:inf);

    // driver, anti-alias pole and the ADC
    parameter real dr_rin = 19999 from (0:inf);
    parameter real dr_rfb = 19999 from (0:inf);
    parameter real r_aa = 8387 from (0:inf);
    parameter real c_aa = 2.2883e-13 from [0:inf);
    parameter real c_adc = 2e-12 from [0:inf);

    real supply, tail, gs1, gm1, c1, imax1, lo, hi, drive, kt4;
    real g_ladder, c_phase;

    analog begin
        supply = V(vdd, vss);
        kt4 = 4.0*`P_K*$temperature;

        // trim pins: gain bits active high, phase bits active low
        g_ladder = g_base
            + g_bit5*(V(g5, vss) > 0.5*supply) + g_bit4*(V(g4, vss) > 0.5*supply)
            + g_bit3*(V(g3, vss) > 0.5*supply) + g_bit2*(V(g2, vss) > 0.5*supply)
            + g_bit1*(V(g1, vss) > 0.5*supply) + g_bit0*(V(g0, vss) > 0.5*supply);
        c_phase = ph_c0
            + c_bit3*(V(p3, vss) < 0.5*supply) + c_bit2*(V(p2, vss) < 0.5*supply)
            + c_bit1*(V(p1, vss) < 0.5*supply) + c_bit0*(V(p0, vss) < 0.5*supply);

        // supply current
        I(vdd, vss) <+ idd*tanh(supply/0.3);

        // vmid: half supply through the divider's resistance, then the TIA's own section
        I(vmid, vss) <+ (V(vmid, vss) - 0.5*supply)/r_mid + c_mid*ddt(V(vmid, vss));
        I(vmid, vmid_tia) <+ V(vmid, vmid_tia)/r_ref + white_noise(vmid_tia_noise*kt4/r_ref, "vmid_tia");
        I(vmid_tia, vss) <+ c_ref*ddt(V(vmid_tia, vss));

        // TIA: input noise, amplifier, ladder and Cf from out to the virtual ground
        V(tia_inp, vmid_tia) <+ white_noise(tia_white*tia_white, "tia_white")
            + flicker_noise(tia_white*tia_white*tia_corner, 1.0, "tia_flicker");
        `AMPLIFIER(tia_inp, iin, tia_s1, tia_s2, tia_out, tia_a0, tia_f1, tia_f2, tia_slew,
                   tia_swing_lo, tia_swing_hi, tia_rout, tia_rclip_lo, tia_rclip_hi, tia_vcm_min, tia_rest, `T_STARVED)
        I(tia_out, iin) <+ g_ladder*V(tia_out, iin) + white_noise(kt4*g_ladder, "ladder");
        I(tia_out, iin) <+ cf*ddt(V(tia_out, iin));
        I(iin, vss) <+ c_in*ddt(V(iin, vss));
        I(iin, vmid_tia) <+ c_pair*ddt(V(iin, vmid_tia));

        // phase stage: Cin and Rin in, Rfb with C0 and the bank back
        I(tia_out, ph_cin) <+ ph_cin_f*ddt(V(tia_out, ph_cin));
        I(ph_cin, ph_vg) <+ V(ph_cin, ph_vg)/ph_rin + white_noise(phase_noise*kt4/ph_rin, "phase_rin");
        I(ph_out, ph_vg) <+ V(ph_out, ph_vg)/ph_rfb + white_noise(phase_noise*kt4/ph_rfb, "phase_rfb");
        I(ph_out, ph_vg) <+ c_phase*ddt(V(ph_out, ph_vg));
        `AMPLIFIER(vmid, ph_vg, ph_s1, ph_s2, ph_out, ph_a0, ph_f1, ph_f2, amp_slew,
                   tia_swing_lo, tia_swing_hi, amp_rout, amp_rout, amp_rout, amp_vcm_min, 0.0, `T_KEEP)

        // driver: inverting unity stage
        I(ph_out, dr_vg) <+ V(ph_out, dr_vg)/dr_rin + white_noise(kt4/dr_rin, "driver_rin");
        I(drv, dr_vg) <+ V(drv, dr_vg)/dr_rfb + white_noise(kt4/dr_rfb, "driver_rfb");
        `AMPLIFIER(vmid, dr_vg, dr_s1, dr_s2, drv, dr_a0, dr_f1, dr_f2, amp_slew,
                   tia_swing_lo, tia_swing_hi, amp_rout, amp_rout, amp_rout, amp_vcm_min, 0.0, `T_KEEP)

        // anti-alias pole into the ADC
        I(drv, out) <+ V(drv, out)/r_aa + white_noise(kt4/r_aa, "r_aa");
        I(out, vss) <+ (c_aa + c_adc)*ddt(V(out, vss));
    end
endmodule
