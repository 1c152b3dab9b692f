// Output of the VGA model for one sine at one vctrl, sampled coherently for a spectrum
`timescale 1ns/1ps

module vga_model_records_tb;

    localparam real step_ns = 1.0;
    localparam real pi = 3.14159265358979;

    real vin = 0;
    real vctrl = 0;
    real vout;

    vga_model #(.step_ns(step_ns)) dut (.vin(vin), .vctrl(vctrl), .vout(vout));

    initial begin
        string out_path;
        real freq;
        real amplitude;
        real periods_error;
        real envelope;
        int ramp_periods;
        int settle_periods;
        int record_periods;
        int samples_per_period;
        int steps_per_period;
        int stride;
        int output_file;
        longint total_steps;
        longint ramp_steps;
        longint first_sample;
        longint written;

        if (!$value$plusargs("vctrl=%f", vctrl)) $fatal(1, "no +vctrl=V");
        if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude=V");
        if (!$value$plusargs("freq=%f", freq)) $fatal(1, "no +freq=HZ");
        if (!$value$plusargs("ramp_periods=%d", ramp_periods)) $fatal(1, "no +ramp_periods=N");
        if (!$value$plusargs("settle_periods=%d", settle_periods)) $fatal(1, "no +settle_periods=N");
        if (!$value$plusargs("record_periods=%d", record_periods)) $fatal(1, "no +record_periods=N");
        if (!$value$plusargs("samples_per_period=%d", samples_per_period)) $fatal(1, "no +samples_per_period=N");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE");
        if (freq <= 0 || amplitude < 0 || ramp_periods < 0 || settle_periods < ramp_periods
                || record_periods < 1 || samples_per_period < 2)
            $fatal(1, "the tone settings are out of range");

        // coherent sampling needs whole steps per period and whole steps per sample
        steps_per_period = $rtoi(1e9 / (freq * step_ns) + 0.5);
        periods_error = steps_per_period * step_ns * freq * 1e-9 - 1.0;
        if (periods_error > 1e-9 || periods_error < -1e-9)
            $fatal(1, "one period at %g Hz is not a whole number of %g ns steps", freq, step_ns);
        if (steps_per_period % samples_per_period != 0)
            $fatal(1, "%0d steps per period do not split into %0d samples", steps_per_period, samples_per_period);
        stride = steps_per_period / samples_per_period;
        ramp_steps = longint'(ramp_periods) * steps_per_period;
        first_sample = longint'(settle_periods) * steps_per_period;
        total_steps = first_sample + longint'(record_periods) * steps_per_period;

        output_file = $fopen(out_path, "w");
        if (output_file == 0) $fatal(1, "cannot open %s", out_path);
        $fdisplay(output_file, "vout");
        written = 0;

        wait (dut.ready);

        // We change vin half a step away from the model's steps, so that each
        // step reads the value set before it and never races the testbench.
        #(step_ns / 2.0);

        // A tone switched on at full level leaves a slow tail in the input
        // pair's highpass (64 us at tt) that leaks into every bin, so the tone
        // rises over a raised-cosine onset instead.
        for (longint step = 0; step < total_steps; step++) begin
            envelope = (step < ramp_steps) ? 0.5 - 0.5 * $cos(pi * step / ramp_steps) : 1.0;
            vin = envelope * amplitude * $sin(2.0 * pi * (step % steps_per_period) / steps_per_period);
            if (step >= first_sample && (step - first_sample) % stride == 0) begin
                $fdisplay(output_file, "%.17e", vout);
                written++;
            end
            #(step_ns);
        end
        $fclose(output_file);
        $display("samples = %0d", written);
        $finish;
    end

endmodule
