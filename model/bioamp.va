// Biopotential amplifier, behavioural model for OpenVAF
// Parameters come from the block benches at one corner (bioamp/fit.py writes them).

`include "disciplines.vams"
`include "constants.vams"

module bioamp(inp, inn, outp, outn, iref, en, vdd, vss);
  inout inp, inn, outp, outn, iref, en, vdd, vss;
  electrical inp, inn, outp, outn, iref, en, vdd, vss;
  electrical sump, sumn, avg, pole, cmctl, hold, vnoise;

  // capacitor network
  parameter real cin = 20.6e-12 from (0:inf);
  parameter real cfb = 0.206e-12 from (0:inf);
  parameter real csum = 3.7e-12 from [0:inf);

  // OTA: tanh transconductor, second pole, output conductance and capacitance
  parameter real gm = 44e-6 from (0:inf);
  parameter real imax = 0.5e-6 from (0:inf);
  parameter real sharpness = 3 from [1:inf);
  parameter real fpole = 10e6 from (0:inf);
  parameter real gout1 = 1e-9 from [0:inf);
  parameter real gout3 = 0 from (-inf:inf);
  parameter real clip_i = 0 from [0:inf);
  parameter real clip_v = 0.03 from (0:inf);
  parameter real cout = 0.2e-12 from (-inf:inf);

  // CMFB: capacitive averager with its leak, common-mode transconductance and its pole
  parameter real cavg = 0.5e-12 from [0:inf);
  parameter real leak_i = 1e-13 from [0:inf);
  parameter real leak_v = 0.1 from (0:inf);
  parameter real gcm = 28e-6 from [0:inf);
  parameter real fcm = 1e6 from (0:inf);
  parameter real vcm_offset = 0 from (-inf:inf);

  // pseudo-resistor, odd part of the stack's I-V
  parameter real pr_i = 1e-14 from [0:inf);
  parameter real pr_v = 0.5 from (0:inf);
  parameter real pr_c = 0.4e-15 from [0:inf);

  // input-referred noise of the OTA, V^2/Hz
  parameter real noise_white = 1.6e-15 from [0:inf);
  parameter real noise_flicker = 3.7e-13 from [0:inf);

  // bias, supply and enable
  parameter real idd = 23e-6 from [0:inf);
  parameter real iref_fit = 0.94e-6 from (0:inf);
  parameter real viref = 0.6 from (0:inf);
  parameter real iref_slope = 0.04 from (0:inf);
  parameter real vdd_on = 1.2 from (0:inf);
  parameter real treset = 80e-6 from (0:inf);
  parameter real greset = 1e-6 from (0:inf);

  real bias, supply, enable, on, released, reset;
  real vref, vid, drive, reach, idm, vd, vside_p, vside_n;
  real vpr_p, vpr_n, vleak_p, vleak_n;

  analog begin
    // reference current into a diode-like input; the bias scales with it
    I(iref, vss) <+ iref_fit * limexp((V(iref, vss) - viref) / iref_slope);
    bias = limexp((V(iref, vss) - viref) / iref_slope);
    bias = bias / (1 + bias / 4);
    bias = bias * 1.25;

    // smooth switches for the supply and en
    supply = 0.5 * (1 + tanh((V(vdd, vss) - vdd_on) / 0.05));
    enable = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / 0.03));
    on = supply * enable * bias;
    I(vdd, vss) <+ idd * on;

    // reset: held while a first-order timer node, restarted by en, stays below half
    I(hold, vss) <+ 1e-9 * (treset / ln(2) * ddt(V(hold, vss)) + V(hold, vss) - supply * enable);
    I(hold, vss) <+ 1e-6 * (V(hold, vss) - supply * enable) * 0.5 * (1 + tanh((V(hold, vss) - supply * enable) / 0.02));
    released = 0.5 * (1 + tanh((V(hold, vss) - 0.5) / 0.02));
    reset = 1 - released;
    I(sump, outn) <+ greset * reset * V(sump, outn);
    I(sumn, outp) <+ greset * reset * V(sumn, outp);

    // capacitor network
    I(inp, sump) <+ cin * ddt(V(inp, sump));
    I(inn, sumn) <+ cin * ddt(V(inn, sumn));
    I(outn, sump) <+ (cfb + pr_c) * ddt(V(outn, sump));
    I(outp, sumn) <+ (cfb + pr_c) * ddt(V(outp, sumn));
    I(sump, vss) <+ csum * ddt(V(sump, vss));
    I(sumn, vss) <+ csum * ddt(V(sumn, vss));

    // pseudo-resistors with their thermal noise
    vpr_p = V(outn, sump);
    vpr_n = V(outp, sumn);
    I(outn, sump) <+ pr_i * tanh(vpr_p / pr_v);
    I(outp, sumn) <+ pr_i * tanh(vpr_n / pr_v);
    I(outn, sump) <+ white_noise(4 * `P_K * $temperature * pr_i / pr_v, "pseudores");
    I(outp, sumn) <+ white_noise(4 * `P_K * $temperature * pr_i / pr_v, "pseudores");

    // input-referred noise as a voltage across a 1 S node
    I(vnoise, vss) <+ V(vnoise, vss);
    I(vnoise, vss) <+ white_noise(noise_white, "ota_white");
    I(vnoise, vss) <+ flicker_noise(noise_flicker, 1, "ota_flicker");

    // transconductor behind its second pole
    vid = V(sump, sumn) + V(vnoise, vss);
    I(pole, vss) <+ 1e-6 * (ddt(V(pole, vss)) / (2 * `M_PI * fpole) + V(pole, vss) - vid);
    // soft clip: imax sign(u) tanh(|u|^s)^(1/s), a tanh at s = 1
    drive = gm * V(pole, vss) / imax;
    reach = pow(drive * drive + 1e-30, sharpness / 2);
    idm = on * imax * drive * pow(tanh(reach) / reach, 1 / sharpness);
    I(outn, outp) <+ idm;

    // output conductance, swing limit and capacitance
    vd = V(outp, outn);
    I(outp, outn) <+ gout1 * vd + gout3 * vd * vd * vd;
    vref = 0.5 * V(vdd, vss) + vcm_offset;
    vside_p = V(outp, vss) - vref;
    vside_n = V(outn, vss) - vref;
    I(outp, vss) <+ clip_i * 0.5 * (limexp(vside_p / clip_v) - limexp(-vside_p / clip_v));
    I(outn, vss) <+ clip_i * 0.5 * (limexp(vside_n / clip_v) - limexp(-vside_n / clip_v));
    I(outp, vss) <+ cout * ddt(V(outp, vss));
    I(outn, vss) <+ cout * ddt(V(outn, vss));

    // CMFB: averager, then the common-mode transconductance behind its pole
    vleak_p = V(outp, avg);
    vleak_n = V(outn, avg);
    I(outp, avg) <+ cavg * ddt(vleak_p) + leak_i * sinh(min(max(vleak_p / leak_v, -40), 40));
    I(outn, avg) <+ cavg * ddt(vleak_n) + leak_i * sinh(min(max(vleak_n / leak_v, -40), 40));
    I(cmctl, vss) <+ 1e-6 * (ddt(V(cmctl, vss)) / (2 * `M_PI * fcm) + V(cmctl, vss) - (V(avg, vss) - vref));
    I(outp, vss) <+ 0.5 * on * gcm * V(cmctl, vss);
    I(outn, vss) <+ 0.5 * on * gcm * V(cmctl, vss);
  end
endmodule
