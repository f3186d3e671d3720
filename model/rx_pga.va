// Receive PGA behavioural model
`include "constants.vams"
`include "disciplines.vams"

module rx_pga(VDD, VSS, IN, VMID, OUTP, OUTN, G1, G2);
    inout VDD, VSS, IN, VMID, OUTP, OUTN, G1, G2;
    electrical VDD, VSS, IN, VMID, OUTP, OUTN, G1, G2;
    electrical xin, xf;

    // gain magnitude from IN to OUTP minus OUTN (V/V), one pole (Hz) and input resistance (ohm) a code
    parameter real gain0 = 1.0 from (0:inf);
    parameter real gain1 = 3.162 from (0:inf);
    parameter real gain2 = 10.0 from (0:inf);
    parameter real gain3 = 31.62 from (0:inf);
    parameter real pole0 = 20e6 from (0:inf);
    parameter real pole1 = 10e6 from (0:inf);
    parameter real pole2 = 5e6 from (0:inf);
    parameter real pole3 = 2e6 from (0:inf);
    parameter real rin0 = 20e3 from (0:inf);
    parameter real rin1 = 8e3 from (0:inf);
    parameter real rin2 = 3e3 from (0:inf);
    parameter real rin3 = 1e3 from (0:inf);

    // differential output offset (V)
    parameter real vos0 = 0.0;
    parameter real vos1 = 0.0;
    parameter real vos2 = 0.0;
    parameter real vos3 = 0.0;

    // input noise at the pin: white (V^2/Hz) and flicker, en^2 = kf/f (V^2)
    parameter real white0 = 0.0 from [0:inf);
    parameter real white1 = 0.0 from [0:inf);
    parameter real white2 = 0.0 from [0:inf);
    parameter real white3 = 0.0 from [0:inf);
    parameter real flicker0 = 0.0 from [0:inf);
    parameter real flicker1 = 0.0 from [0:inf);
    parameter real flicker2 = 0.0 from [0:inf);
    parameter real flicker3 = 0.0 from [0:inf);

    // second- and third-order terms of the differential output (1/V, 1/V^2)
    parameter real k2_0 = 0.0;
    parameter real k2_1 = 0.0;
    parameter real k2_2 = 0.0;
    parameter real k2_3 = 0.0;
    parameter real k3_0 = 0.0;
    parameter real k3_1 = 0.0;
    parameter real k3_2 = 0.0;
    parameter real k3_3 = 0.0;

    // The same terms on rate = du/dt / (2 pi distortion_frequency) grow as f^2, as the loop gain falls.
    parameter real d2_0 = 0.0;
    parameter real d2_1 = 0.0;
    parameter real d2_2 = 0.0;
    parameter real d2_3 = 0.0;
    parameter real d3_0 = 0.0;
    parameter real d3_1 = 0.0;
    parameter real d3_2 = 0.0;
    parameter real d3_3 = 0.0;
    parameter real distortion_frequency = 1.104e6 from (0:inf);

    // output swing: closest approach of each output to its rail (V)
    parameter real headroom_high = 0.3 from [0:inf);
    parameter real headroom_low = 0.3 from [0:inf);
    parameter real clip_corner = 0.02 from (0:inf);

    // outputs, VMID and supply
    parameter real rout = 1.0 from (0:inf);
    parameter real vmid_ratio = 0.5 from (0:1);
    parameter real rvmid = 10.0 from (0:inf);
    parameter real iq = 2.7e-3 from [0:inf);

    // gain-code inputs, at the decoder's input threshold of 1.2 to 1.3 V
    parameter real vlogic_threshold = 1.25 from (0:inf);
    parameter real vlogic_width = 0.05 from (0:inf);

    real b1, b2, w0, w1, w2, w3;
    real gain, pole, gin, vos, white, flicker, k2, k3, d2, d3;
    real u, rate, vd, vmid_target, vhigh, vlow, vp, vn, ip, in_, im;

    // positive part with a rounded corner
    analog function real softplus;
        input x, w;
        real x, w;
        begin
            if (x / w > 40)
                softplus = x;
            else
                softplus = w * ln(1 + exp(x / w));
        end
    endfunction

    // output held between two levels
    analog function real clip;
        input x, lo, hi, w;
        real x, lo, hi, w;
        begin
            clip = x - softplus(x - hi, w) + softplus(lo - x, w);
        end
    endfunction

    analog begin
        // code weights, G1 the high bit
        b1 = 0.5 * (1 + tanh((V(G1, VSS) - vlogic_threshold) / vlogic_width));
        b2 = 0.5 * (1 + tanh((V(G2, VSS) - vlogic_threshold) / vlogic_width));
        w0 = (1 - b1) * (1 - b2);
        w1 = (1 - b1) * b2;
        w2 = b1 * (1 - b2);
        w3 = b1 * b2;

        gain = w0 * gain0 + w1 * gain1 + w2 * gain2 + w3 * gain3;
        pole = w0 * pole0 + w1 * pole1 + w2 * pole2 + w3 * pole3;
        gin = w0 / rin0 + w1 / rin1 + w2 / rin2 + w3 / rin3;
        vos = w0 * vos0 + w1 * vos1 + w2 * vos2 + w3 * vos3;
        white = w0 * white0 + w1 * white1 + w2 * white2 + w3 * white3;
        flicker = w0 * flicker0 + w1 * flicker1 + w2 * flicker2 + w3 * flicker3;
        k2 = w0 * k2_0 + w1 * k2_1 + w2 * k2_2 + w3 * k2_3;
        k3 = w0 * k3_0 + w1 * k3_1 + w2 * k3_2 + w3 * k3_3;
        d2 = w0 * d2_0 + w1 * d2_1 + w2 * d2_2 + w3 * d2_3;
        d3 = w0 * d3_0 + w1 * d3_1 + w2 * d3_2 + w3 * d3_3;

        // input resistance to VMID
        I(IN, VMID) <+ gin * V(IN, VMID);

        // input plus its noise on xin, a 1 ohm node
        I(xin) <+ V(xin) - V(IN, VMID);
        I(xin) <+ white_noise(white, "white");
        I(xin) <+ flicker_noise(flicker, 1, "flicker");

        // one pole on xf
        I(xf) <+ V(xf) - V(xin);
        I(xf) <+ ddt(V(xf)) / (`M_TWO_PI * pole);

        // differential output, inverted as by the gain stage, with its offset and distortion
        u = -gain * V(xf);
        rate = -gain * ddt(V(xf)) / (`M_TWO_PI * distortion_frequency);
        vd = vos + u + k2 * u * u + k3 * u * u * u + d2 * rate * rate + d3 * rate * rate * u;

        // each output half the swing about VMID, clipped short of the rails
        vhigh = V(VDD) - headroom_high;
        vlow = V(VSS) + headroom_low;
        vp = clip(V(VMID) + 0.5 * vd, vlow, vhigh, clip_corner);
        vn = clip(V(VMID) - 0.5 * vd, vlow, vhigh, clip_corner);

        // Output current comes from VDD and returns to VSS, so the load shows in the supply.
        ip = (vp - V(OUTP)) / rout;
        in_ = (vn - V(OUTN)) / rout;
        I(VDD, OUTP) <+ softplus(ip, 1e-6);
        I(OUTP, VSS) <+ softplus(-ip, 1e-6);
        I(VDD, OUTN) <+ softplus(in_, 1e-6);
        I(OUTN, VSS) <+ softplus(-in_, 1e-6);

        // VMID divider and buffer
        vmid_target = V(VSS) + vmid_ratio * V(VDD, VSS);
        im = (vmid_target - V(VMID)) / rvmid;
        I(VDD, VMID) <+ softplus(im, 1e-6);
        I(VMID, VSS) <+ softplus(-im, 1e-6);

        // quiescent current
        I(VDD, VSS) <+ iq;
    end
endmodule
