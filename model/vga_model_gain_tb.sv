// Gain of the VGA model over a list of vctrl points, and one sine through its transient path
`timescale 1ns/1ps

module vga_model_gain_tb;

    real vin = 0;
    real vctrl = 0;
    real vout;
    real freq = 1e6;

    vga_model #(.step_ns(0.5)) dut (.vin(vin), .vctrl(vctrl), .vout(vout));

    // Peak of the output over whole periods, after the input has run long enough to settle
    task automatic sine_gain(input real level, input real amplitude, output real gain);
        real peak;
        real period_ns;
        peak = 0;
        period_ns = 1e9 / freq;
        vctrl = level;
        for (int period = 0; period < 30; period++) begin
            for (int sample = 0; sample < 400; sample++) begin
                vin = amplitude * $sin(2.0 * 3.14159265358979 * sample / 400.0);
                #(period_ns / 400.0);
                if (period >= 20 && (vout > peak || -vout > peak)) peak = (vout > 0) ? vout : -vout;
            end
        end
        vin = 0;
        gain = 20.0 * $log10(peak / amplitude);
    endtask

    initial begin
        string points_path;
        string out_path;
        string line;
        int points;
        int written;
        int output_file;
        real level;
        real sine_level;
        real gain;

        if (!$value$plusargs("points=%s", points_path)) $fatal(1, "no +points=FILE");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE");
        void'($value$plusargs("freq=%f", freq));
        wait (dut.ready);
        written = 0;

        points = $fopen(points_path, "r");
        if (points == 0) $fatal(1, "cannot open %s", points_path);
        output_file = $fopen(out_path, "w");
        if (output_file == 0) $fatal(1, "cannot open %s", out_path);
        $fdisplay(output_file, "vctrl gain_db");
        while ($fgets(line, points)) begin
            if ($sscanf(line, "%f", level) != 1) continue;
            $fdisplay(output_file, "%.9e %.9e", level, dut.gain_db(level, freq));
            written++;
        end
        $fclose(points);
        $fclose(output_file);
        if (written == 0) $fatal(1, "no points in %s", points_path);

        // 10 uV in keeps the output well below C6's limit
        if ($value$plusargs("sine_vctrl=%f", sine_level)) begin
            sine_gain(sine_level, 10e-6, gain);
            $display("sine_gain_db = %.4f", gain);
            $display("function_gain_db = %.4f", dut.gain_db(sine_level, freq));
        end
        $finish;
    end

endmodule
