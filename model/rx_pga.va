// Receive PGA behavioural model
`include "constants.vams"
`include "disciplines.vams"

module rx_pga(VDD, VSS, IN, VMID, OUTP, OUTN, G1, G2, EN);
    inout VDD, VSS, IN, VMID, OUTP, OUTN, G1, G2, EN;
    electrical VDD, VSS, IN, VMID, OUTP, OUTN, G1, G2, EN;
    electrical xtap, xin, xf, xi, xfilter, xbuffer, xdelay, xbias, xwake;
    electrical xsupply1, xsupply2, xmid1, xmid2;

    // gain stage a code: gain magnitude from IN to OUTP (V/V), closed-loop pole (Hz), input resistance (ohm)
    parameter real gain0 = 0.5 from (0:inf);
    parameter real gain1 = 1.581 from (0:inf);
    parameter real gain2 = 5.0 from (0:inf);
    parameter real gain3 = 15.81 from (0:inf);
    parameter real pole0 = 30e6 from (0:inf);
    parameter real pole1 = 20e6 from (0:inf);
    parameter real pole2 = 8e6 from (0:inf);
    parameter real pole3 = 3e6 from (0:inf);
    parameter real rin0 = 20e3 from (0:inf);
    parameter real rin1 = 8e3 from (0:inf);
    parameter real rin2 = 3e3 from (0:inf);
    parameter real rin3 = 1e3 from (0:inf);

    // output offset of the gain stage (V)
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

    // second- and third-order terms of the stage output (1/V, 1/V^2)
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

    // unity inverter: gain magnitude, pole (Hz), offset (V) and its own distortion terms
    parameter real inverter_gain = 1.0 from (0:inf);
    parameter real inverter_pole = 25e6 from (0:inf);
    parameter real inverter_offset = 0.0;
    parameter real inverter_k2 = 0.0;
    parameter real inverter_k3 = 0.0;
    parameter real inverter_d2 = 0.0;
    parameter real inverter_d3 = 0.0;

    // output swing of each amplifier: closest approach to each rail and the rounding of the knee (V)
    parameter real headroom_high = 0.3 from [0:inf);
    parameter real headroom_low = 0.3 from [0:inf);
    parameter real clip_corner = 0.02 from (0:inf);
    parameter real inverter_headroom_high = 0.3 from [0:inf);
    parameter real inverter_headroom_low = 0.3 from [0:inf);
    parameter real inverter_clip_corner = 0.02 from (0:inf);

    // Tap T4 of the ladder swings tap_share times the pin about VMID. Below VSS switch S4 conducts
    // into it as i = junction_current (exp((VSS - T4) / junction_slope) - 1), the share
    // junction_channel through its channel from SUM and the rest through its junction from VSS.
    parameter real tap_share0 = 0.918 from [0:1);
    parameter real tap_share1 = 0.857 from [0:1);
    parameter real tap_share2 = 0.667 from [0:1);
    parameter real tap_share3 = 0.0 from [0:1);
    parameter real junction_current = 1e-15 from [0:inf);
    parameter real junction_slope = 0.03 from (0:inf);
    parameter real junction_channel = 0.0 from [0:1];

    // VMID: divider behind its tap filter, with a share of VDD that bypasses the filter
    parameter real vmid_ratio = 0.5 from (0:1);
    parameter real tap_pole = 800e3 from (0:inf);
    parameter real vmid_feedthrough = 0.0 from [0:1];

    // VMID buffer, Z = rvmid + j w L / (1 + j f / vmid_zout_pole). Its current limits (A) have a
    // rounded knee, and past them only the output devices' resistance vmid_rlimit is left.
    parameter real rvmid = 10.0 from (0:inf);
    parameter real vmid_inductance = 0.0 from [0:inf);
    parameter real vmid_zout_pole = 1e12 from (0:inf);
    parameter real vmid_source = 1.0 from (0:inf);
    parameter real vmid_sink = 1.0 from (0:inf);
    parameter real vmid_knee = 1e-6 from (0:inf);
    parameter real vmid_rlimit = 1e9 from (0:inf);

    // Supply and VMID paths to OUTP minus OUTN, in powers of s = j f / supply_frequency
    parameter real supply_first0 = 0.0;
    parameter real supply_first1 = 0.0;
    parameter real supply_first2 = 0.0;
    parameter real supply_first3 = 0.0;
    parameter real supply_second0 = 0.0;
    parameter real supply_second1 = 0.0;
    parameter real supply_second2 = 0.0;
    parameter real supply_second3 = 0.0;
    parameter real vmid_first0 = 0.0;
    parameter real vmid_first1 = 0.0;
    parameter real vmid_first2 = 0.0;
    parameter real vmid_first3 = 0.0;
    parameter real vmid_second0 = 0.0;
    parameter real vmid_second1 = 0.0;
    parameter real vmid_second2 = 0.0;
    parameter real vmid_second3 = 0.0;
    parameter real supply_frequency = 1e6 from (0:inf);

    // Each s rolls off above supply_bandwidth, so that a stepped source gives no impulse.
    parameter real supply_bandwidth = 20e6 from (0:inf);

    // outputs and supply
    parameter real rout = 1.0 from (0:inf);
    parameter real iq = 2.7e-3 from [0:inf);

    // gain-code and enable inputs, at the decoder's input threshold of 1.2 to 1.3 V
    parameter real vlogic_threshold = 1.25 from (0:inf);
    parameter real vlogic_width = 0.05 from (0:inf);

    // Pull-down on EN, G1 and G2, i = pulldown_current tanh(V / pulldown_knee). The G pins' are
    // released in power-down.
    parameter real pulldown_current = 1.25e-6 from [0:inf);
    parameter real pulldown_knee = 1.4 from (0:inf);

    // power-down: supply current with EN low (A) and what is left on OUTP, OUTN and VMID (S)
    parameter real off_current = 5e-9 from [0:inf);
    parameter real off_conductance = 1e-12 from [0:inf);

    // Wake-up. The bias starts bias_delay after EN rises and then settles as a first-order lag of
    // bias_tau. VMID follows the divider's tap with tap_tau, the first-order time constant that
    // enters 1 % when the precharged tap does.
    parameter real bias_delay = 3e-6 from (0:inf);
    parameter real bias_tau = 0.1e-6 from (0:inf);
    parameter real tap_tau = 4.4e-6 from (0:inf);

    real enable, start, on, b1, b2, w0, w1, w2, w3;
    real gain, pole, gin, vos, white, flicker, k2, k3, d2, d3, share;
    real supply_first, supply_second, vmid_first, vmid_second;
    real target, error, lag, ibuffer, junction, iin, pin, path;
    real u, rate, stage, vhigh, vlow, vp, w, wrate, mirror, vn, ip, in_;

    // positive part with a rounded corner
    analog function real softplus;
        input x, wd;
        real x, wd;
        begin
            if (x / wd > 40)
                softplus = x;
            else
                softplus = wd * ln(1 + exp(x / wd));
        end
    endfunction

    // value held between two levels
    analog function real clip;
        input x, lo, hi, wd;
        real x, lo, hi, wd;
        begin
            clip = x - softplus(x - hi, wd) + softplus(lo - x, wd);
        end
    endfunction

    analog begin
        // enable and the pins' pull-downs
        enable = 0.5 * (1 + tanh((V(EN, VSS) - vlogic_threshold) / vlogic_width));
        I(EN, VSS) <+ pulldown_current * tanh(V(EN, VSS) / pulldown_knee);
        I(G1, VSS) <+ enable * pulldown_current * tanh(V(G1, VSS) / pulldown_knee);
        I(G2, VSS) <+ enable * pulldown_current * tanh(V(G2, VSS) / pulldown_knee);

        // Bias start-up: xdelay times the delay and xbias settles after it. Both empty within a
        // thousandth of their time constants in power-down, as the bias's clamps do.
        I(xdelay) <+ (V(xdelay) - enable) * (1 + 1000 * (1 - enable)) + bias_delay * ddt(V(xdelay));
        start = 0.5 * (1 + tanh((V(xdelay) - (1 - exp(-1))) / 0.05));
        I(xbias) <+ (V(xbias) - start) * (1 + 1000 * (1 - enable)) + bias_tau * ddt(V(xbias));
        on = enable * V(xbias);

        // Tap charge as a share of its level. With EN low the string is open and its lower half
        // alone empties the tap, at half the rate.
        I(xwake) <+ 0.5 * (1 + enable) * V(xwake) - enable + tap_tau * ddt(V(xwake));

        // code weights, G1 the high bit, code 00 in power-down
        b1 = enable * 0.5 * (1 + tanh((V(G1, VSS) - vlogic_threshold) / vlogic_width));
        b2 = enable * 0.5 * (1 + tanh((V(G2, VSS) - vlogic_threshold) / vlogic_width));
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
        share = w0 * tap_share0 + w1 * tap_share1 + w2 * tap_share2 + w3 * tap_share3;
        supply_first = w0 * supply_first0 + w1 * supply_first1 + w2 * supply_first2 + w3 * supply_first3;
        supply_second = w0 * supply_second0 + w1 * supply_second1 + w2 * supply_second2 + w3 * supply_second3;
        vmid_first = w0 * vmid_first0 + w1 * vmid_first1 + w2 * vmid_first2 + w3 * vmid_first3;
        vmid_second = w0 * vmid_second0 + w1 * vmid_second1 + w2 * vmid_second2 + w3 * vmid_second3;

        // VMID target behind the tap filter
        I(xfilter) <+ V(xfilter) - V(VDD, VSS);
        I(xfilter) <+ ddt(V(xfilter)) / (`M_TWO_PI * tap_pole);
        target = V(VSS) + V(xwake) * vmid_ratio * (vmid_feedthrough * V(VDD, VSS)
                                                   + (1 - vmid_feedthrough) * V(xfilter));

        // buffer current, (1 + s/wp) / (rvmid (1 + s lag)) of the error
        error = target - V(VMID);
        lag = 1 / (`M_TWO_PI * vmid_zout_pole) + vmid_inductance / rvmid;
        I(xbuffer) <+ V(xbuffer) + lag * ddt(V(xbuffer)) - error / rvmid
                      - ddt(error) / (rvmid * `M_TWO_PI * vmid_zout_pole);

        // Past its limits the buffer gives only what its output devices' resistance allows.
        ibuffer = clip(V(xbuffer), -vmid_sink, vmid_source, vmid_knee) + error / vmid_rlimit;
        I(VDD, VMID) <+ on * softplus(ibuffer, 1e-6);
        I(VMID, VSS) <+ on * softplus(-ibuffer, 1e-6);

        // tap T4 about VMID, with the current that S4 lets into it
        junction = junction_current * (limexp((V(VSS) - V(VMID) - V(xtap)) / junction_slope) - 1);
        I(xtap) <+ V(xtap) - share * (V(IN, VMID) + (1 - share) * junction / gin);

        // Input current runs through the ladder to the stage's output, and so to the rails, and the
        // source returns it through VMID. The share of the tap current that leaves through IN is taken off.
        iin = gin * V(IN, VMID) - share * junction;
        I(IN, VSS) <+ on * softplus(iin, 1e-6);
        I(VDD, IN) <+ on * softplus(-iin, 1e-6);

        // Current from VSS into the tap lowers the stage's drive, and current drawn from SUM raises it.
        pin = V(IN, VMID) + (1 - share - junction_channel) * junction / gin;

        // stage input plus its noise on xin, a 1 ohm node
        I(xin) <+ V(xin) - pin;
        I(xin) <+ white_noise(white, "white");
        I(xin) <+ flicker_noise(flicker, 1, "flicker");

        // stage pole
        I(xf) <+ V(xf) - V(xin);
        I(xf) <+ ddt(V(xf)) / (`M_TWO_PI * pole);

        // supply and VMID paths in s and s^2
        // The fitted VMID path holds the residue that each amplifier's loop leaves, so OUTP and OUTN
        // below take VMID as it is.
        I(xsupply1) <+ V(xsupply1) + ddt(V(xsupply1)) / (`M_TWO_PI * supply_bandwidth)
                       - ddt(V(VDD, VSS)) / (`M_TWO_PI * supply_frequency);
        I(xsupply2) <+ V(xsupply2) + ddt(V(xsupply2)) / (`M_TWO_PI * supply_bandwidth)
                       - ddt(V(xsupply1)) / (`M_TWO_PI * supply_frequency);
        I(xmid1) <+ V(xmid1) + ddt(V(xmid1)) / (`M_TWO_PI * supply_bandwidth)
                    - ddt(V(VMID, VSS)) / (`M_TWO_PI * supply_frequency);
        I(xmid2) <+ V(xmid2) + ddt(V(xmid2)) / (`M_TWO_PI * supply_bandwidth)
                    - ddt(V(xmid1)) / (`M_TWO_PI * supply_frequency);
        path = supply_first * V(xsupply1) + supply_second * V(xsupply2)
               + vmid_first * V(xmid1) + vmid_second * V(xmid2);

        // stage output about VMID, inverted, with its offset and distortion, its gain following the bias
        u = -on * gain * V(xf);
        rate = -on * gain * ddt(V(xf)) / (`M_TWO_PI * distortion_frequency);
        stage = vos + u + k2 * u * u + k3 * u * u * u + d2 * rate * rate + d3 * rate * rate * u;

        // OUTP clipped short of the rails, the paths divided by the inverter's mirror
        vhigh = V(VDD) - headroom_high;
        vlow = V(VSS) + headroom_low;
        vp = clip(V(VMID) + stage + path / (1 + inverter_gain), vlow, vhigh, clip_corner);

        // inverter on OUTP with its own pole
        I(xi) <+ V(xi) - (vp - V(VMID));
        I(xi) <+ ddt(V(xi)) / (`M_TWO_PI * inverter_pole);
        w = -inverter_gain * V(xi);
        wrate = -inverter_gain * ddt(V(xi)) / (`M_TWO_PI * distortion_frequency);
        mirror = inverter_offset + w + inverter_k2 * w * w + inverter_k3 * w * w * w
                 + inverter_d2 * wrate * wrate + inverter_d3 * wrate * wrate * w;
        vn = clip(V(VMID) + mirror, V(VSS) + inverter_headroom_low,
                  V(VDD) - inverter_headroom_high, inverter_clip_corner);

        // Output current comes from VDD and returns to VSS, so the load shows in the supply.
        ip = (vp - V(OUTP)) / rout;
        in_ = (vn - V(OUTN)) / rout;
        I(VDD, OUTP) <+ on * softplus(ip, 1e-6);
        I(OUTP, VSS) <+ on * softplus(-ip, 1e-6);
        I(VDD, OUTN) <+ on * softplus(in_, 1e-6);
        I(OUTN, VSS) <+ on * softplus(-in_, 1e-6);

        // leakage left on the pins in power-down
        I(OUTP, VSS) <+ off_conductance * V(OUTP, VSS);
        I(OUTN, VSS) <+ off_conductance * V(OUTN, VSS);
        I(VMID, VSS) <+ off_conductance * V(VMID, VSS);

        // quiescent and off current
        I(VDD, VSS) <+ on * iq + (1 - on) * off_current;
    end
endmodule
