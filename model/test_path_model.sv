// Real-number model of the Helvane test path, beside a vga_model instance named vga.
//   V_G0 = vga.bridge_gate(I_str / 4) + replica_offset, and tap k = V_G0 + I_str (R_1 + ... + R_k)
//   vbridge is the selected tap while ten is high and vctrl while it is low
//   Each detector holds V = s ln w, where tau_d dw/dt = mean(exp(v / s)) - w over its two followers,
//   with v = +-vout / 2 through the coupling highpass (signal) or +-d from the threshold string (reference)
//   d = s acosh(I0(h A / s)), so a tone of A = Vpp / 4 ties at the flip level (h: highpass gain at flip_freq)
//   cmp is the sign of V_sig - V_ref through two poles of tau_c, less the value stored while rst_det is high,
//   taken at the rising strobe, shown comparator_delay later and held until the next strobe
//   chop swaps the reference followers' inputs, +d and -d; with the model's matched followers
//   cosh(d / s) is even in d, so the swap leaves the reference level as it is
// I_str, R_k and replica_offset come from the string bench at tt, the flip levels and comparator_delay from
// the judge bench at tt, s from the model bench's bridge_n, and the time constants from test_peak and test_comparator.
`timescale 1ns/1ps

module test_path_model #(
    parameter real sample_ns = 25.0
) (
    input  real        vout,
    input  real        vctrl,
    output real        vbridge,
    input  logic [7:0] tap,
    input  logic       thsel,
    input  logic       rst_det,
    input  logic       strobe,
    input  logic       chop,
    input  logic       ten,
    output logic       cmp
);

    localparam int taps = 8;
    localparam int replica_units = 4;
    localparam real pi = 3.14159265358979;

    // string and replica
    real string_current;
    real string_r[1:taps-1];
    real replica_offset;
    real tap_v[0:taps-1];

    // detectors
    real coupling_tau;
    real detector_tau;
    real detector_slope;
    real flip_lower;
    real flip_upper;
    real flip_freq;
    real lower_step;
    real upper_step;

    // comparator
    real comparator_tau;
    real comparator_delay;

    bit ready = 0;
    int strobe_errors = 0;

    // parameter file

`include "param_file.svh"

    task automatic load_params(input string path);
        read_file(path);
        string_current = lookup("string_current");
        for (int k = 1; k < taps; k++) string_r[k] = lookup($sformatf("string_r_%0d", k));
        replica_offset = lookup("replica_offset");
        coupling_tau = lookup("coupling_tau");
        detector_tau = lookup("detector_tau");
        detector_slope = lookup("detector_slope");
        flip_lower = lookup("flip_lower");
        flip_upper = lookup("flip_upper");
        flip_freq = lookup("flip_freq");
        comparator_tau = lookup("comparator_tau");
        comparator_delay = lookup("comparator_delay");
        check_all_used();

        if (string_current <= 0) $fatal(1, "test_path_model: string_current must be positive");
        for (int k = 1; k < taps; k++)
            if (string_r[k] <= 0) $fatal(1, "test_path_model: string_r_%0d must be positive", k);
        if (coupling_tau <= 0 || detector_tau <= 0 || comparator_tau <= 0 || detector_slope <= 0)
            $fatal(1, "test_path_model: the time constants and the detector slope must be positive");
        if (flip_lower <= 0 || flip_upper <= flip_lower || flip_freq <= 0)
            $fatal(1, "test_path_model: the flip levels must be positive and rising");
        if (comparator_delay < 0 || comparator_delay > 100e-9)
            $fatal(1, "test_path_model: comparator_delay of %g s", comparator_delay);
    endtask

    // detector law

    function automatic real bessel_i0(input real x);
        real term;
        real sum;
        term = 1.0;
        sum = 1.0;
        for (int k = 1; k < 100 && term > 1e-16 * sum; k++) begin
            term = term * (x / (2.0 * k)) * (x / (2.0 * k));
            sum += term;
        end
        return sum;
    endfunction

    // A tone of vpp at the output reaches the followers as A sin(wt) on each side,
    // and the detector's mean of exp(v / s) is then I0(A / s). A DC step d on the
    // reference side gives cosh(d / s).
    function automatic real threshold_step(input real vpp);
        real omega_tau;
        real amplitude;
        omega_tau = 2.0 * pi * flip_freq * coupling_tau;
        amplitude = vpp / 4.0 * omega_tau / $sqrt(1.0 + omega_tau * omega_tau);
        return detector_slope * $acosh(bessel_i0(amplitude / detector_slope));
    endfunction

    // tap mux

    // With no tap selected the bridge gates float and keep their charge. Two or
    // more selected taps short their string nodes, which we take as their mean.
    task automatic update_bridge();
        int selected;
        real sum;
        if (ten !== 1'b1 || !ready) begin
            vbridge = vctrl;
            return;
        end
        selected = 0;
        sum = 0;
        for (int k = 0; k < taps; k++) begin
            if (tap[k] === 1'b1) begin
                selected++;
                sum += tap_v[k];
            end
        end
        if (selected > 0) vbridge = sum / selected;
    endtask

    always @(tap or ten or vctrl or ready) update_bridge();

    // detectors and comparator stages

    real last_vout;
    real coupled;
    real signal_w;
    real reference_w;
    real first;
    real stored;
    real second;
    real coupling_decay;
    real coupling_half_decay;
    real detector_decay;
    real comparator_decay;

    // The clamps hold both detector inputs at zero while rst_det is high, and the
    // signal side restarts its highpass from the tone's value at the release.
    // The cascade moves vout half a sample before each sample, so every change
    // has decayed by half a sample in the highpass. Taking it as new reads 1%
    // low at 1 MHz with 25 ns samples.
    task automatic sample();
        real reference_level;
        real signal_target;
        real reference_target;
        real difference;
        if (ten !== 1'b1) begin
            last_vout = vout;
            coupled = 0;
            signal_w = 1.0;
            reference_w = 1.0;
            first = 0;
            stored = 0;
            second = 0;
            return;
        end

        if (rst_det !== 1'b0) begin
            coupled = 0;
            reference_level = 0;
        end else begin
            coupled = coupled * coupling_decay + (vout - last_vout) * coupling_half_decay;
            reference_level = (thsel === 1'b1) ? upper_step : lower_step;
        end
        last_vout = vout;

        signal_target = $cosh(coupled / (2.0 * detector_slope));
        reference_target = $cosh(reference_level / detector_slope);
        signal_w = signal_target + (signal_w - signal_target) * detector_decay;
        reference_w = reference_target + (reference_w - reference_target) * detector_decay;
        difference = detector_slope * $ln(signal_w / reference_w);

        first = difference + (first - difference) * comparator_decay;
        if (rst_det !== 1'b0) begin
            stored = first;
            second = 0;
        end else begin
            second = (first - stored) + (second - (first - stored)) * comparator_decay;
        end
    endtask

    // latch and hold latch
    always @(posedge strobe) begin
        logic decision;
        if (ten !== 1'b1 || rst_det !== 1'b0 || !$onehot(tap)) strobe_errors++;
        decision = (ten === 1'b1) && second > 0.0;
        #(comparator_delay * 1e9);
        if (ten === 1'b1) cmp = decision;
    end

    always @(ten) if (ten !== 1'b1) cmp = 1'b0;

    initial begin
        string path;
        real step_s;
        cmp = 1'b0;
        vbridge = vctrl;
        last_vout = 0;
        coupled = 0;
        signal_w = 1.0;
        reference_w = 1.0;
        first = 0;
        stored = 0;
        second = 0;
        if (!$value$plusargs("path_params=%s", path)) $fatal(1, "test_path_model: no +path_params=FILE");
        load_params(path);

        // The replica is four units of the cascade's bridge, so V_G0 follows the
        // bridge law of the VGA model. That law is fitted at zero drain-source
        // voltage while the replica runs saturated, which replica_offset makes up.
        wait (vga.ready);
        tap_v[0] = vga.bridge_gate(string_current / replica_units) + replica_offset;
        for (int k = 1; k < taps; k++) tap_v[k] = tap_v[k - 1] + string_current * string_r[k];

        lower_step = threshold_step(flip_lower);
        upper_step = threshold_step(flip_upper);
        step_s = sample_ns * 1e-9;
        coupling_decay = $exp(-step_s / coupling_tau);
        coupling_half_decay = $exp(-step_s / (2.0 * coupling_tau));
        detector_decay = $exp(-step_s / detector_tau);
        comparator_decay = $exp(-step_s / comparator_tau);
        ready = 1;

        // Samples fall half way between the cascade's steps
        #(sample_ns / 2.0);
        forever begin
            sample();
            #(sample_ns);
        end
    end

endmodule
