// Real-number model of the Helvane VGA cascade for top-level simulation.
// Every step_ns the differential input passes C1, the controlled cells and C6,
// each behind its coupling highpass and ahead of its own output pole, with a
// soft limit at C6. A controlled cell has the gain gm_in / (gm_d + g_o + 2 g_b),
// where the bridge conductance g_b grows exponentially with vctrl in weak
// inversion and bends over in moderate inversion.
// We read the parameters from the file named by +vga_params, and gain_db() gives
// the small-signal gain at any vctrl and frequency.
`timescale 1ns/1ps

module vga_model #(
    parameter real step_ns = 1.0,
    parameter int max_stages = 8
) (
    input  real vin,
    input  real vctrl,
    output real vout
);

    localparam real boltzmann = 1.380649e-23;
    localparam real charge = 1.602176634e-19;
    localparam real pi = 3.14159265358979;

    // corner
    real temp_c;
    real thermal_v;

    // bridge
    real bridge_n;
    real bridge_ispec;
    real bridge_vg_ref;
    real bridge_if_ref;
    real bridge_x_ref;

    // controlled cell, one unit
    real ctrl_gm_in;
    real ctrl_gm_d;
    real ctrl_g_o;
    real ctrl_c_out;
    real ctrl_c_gs;
    real ctrl_c_gd;

    // fixed cells
    real in_gm_in;
    real in_g_o;
    real in_c_out;
    real in_c_in;
    real out_gm_in;
    real out_g_o;
    real out_c_out;
    real out_c_in;
    real out_limit;
    real load_c;

    // Pair k feeds cell k. Cell 0 is C1, cells 1 to stages are controlled and the last is C6.
    int stages;
    real pair_c[0:max_stages+1];
    real pair_r[0:max_stages+1];
    real pair_cp[0:max_stages+1];
    real pair_cw[0:max_stages+1];
    real cell_cw[0:max_stages+1];
    real cells[0:max_stages+1];

    bit ready = 0;

    // parameter file

    string file_names[$];
    real file_values[$];
    bit file_used[$];

    task automatic read_file(input string path);
        int handle;
        int fields;
        int line_number;
        string line;
        string name;
        real value;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "vga_model: cannot open %s", path);
        line_number = 0;
        while ($fgets(line, handle)) begin
            line_number++;
            name = "";
            fields = $sscanf(line, "%s %f", name, value);
            if (fields <= 0 || name.len() == 0 || name[0] == "#") continue;
            if (fields != 2) $fatal(1, "vga_model: %s:%0d is not a name and a number", path, line_number);
            file_names.push_back(name);
            file_values.push_back(value);
            file_used.push_back(0);
        end
        $fclose(handle);
    endtask

    function automatic real lookup(input string name);
        for (int k = 0; k < file_names.size(); k++) begin
            if (file_names[k] == name) begin
                file_used[k] = 1;
                return file_values[k];
            end
        end
        $fatal(1, "vga_model: no %s in the parameter file", name);
        return 0;
    endfunction

    task automatic load_params(input string path);
        read_file(path);
        temp_c = lookup("temp_c");
        bridge_n = lookup("bridge_n");
        bridge_ispec = lookup("bridge_ispec");
        bridge_vg_ref = lookup("bridge_vg_ref");
        bridge_if_ref = lookup("bridge_if_ref");
        ctrl_gm_in = lookup("ctrl_gm_in");
        ctrl_gm_d = lookup("ctrl_gm_d");
        ctrl_g_o = lookup("ctrl_g_o");
        ctrl_c_out = lookup("ctrl_c_out");
        ctrl_c_gs = lookup("ctrl_c_gs");
        ctrl_c_gd = lookup("ctrl_c_gd");
        in_gm_in = lookup("in_gm_in");
        in_g_o = lookup("in_g_o");
        in_c_out = lookup("in_c_out");
        in_c_in = lookup("in_c_in");
        out_gm_in = lookup("out_gm_in");
        out_g_o = lookup("out_g_o");
        out_c_out = lookup("out_c_out");
        out_c_in = lookup("out_c_in");
        out_limit = lookup("out_limit");
        load_c = lookup("load_c");
        stages = int'(lookup("stages"));
        if (stages < 1 || stages > max_stages) $fatal(1, "vga_model: stages = %0d", stages);
        for (int k = 0; k <= stages + 1; k++) begin
            pair_c[k] = lookup($sformatf("pair_c_%0d", k));
            pair_r[k] = lookup($sformatf("pair_r_%0d", k));
            pair_cp[k] = lookup($sformatf("pair_cp_%0d", k));
            pair_cw[k] = lookup($sformatf("pair_cw_%0d", k));
            cell_cw[k] = lookup($sformatf("cell_cw_%0d", k));
            cells[k] = lookup($sformatf("cells_%0d", k));
        end
        // A name that nothing reads is a typo or a file for another model
        for (int k = 0; k < file_names.size(); k++)
            if (!file_used[k]) $fatal(1, "vga_model: unknown parameter %s", file_names[k]);
    endtask

    task automatic check_params();
        if (bridge_n <= 0 || bridge_ispec <= 0 || bridge_if_ref <= 0)
            $fatal(1, "vga_model: the bridge parameters must be positive");
        if (ctrl_gm_in <= 0 || ctrl_gm_d + ctrl_g_o <= 0 || in_gm_in <= 0 || in_g_o <= 0
                || out_gm_in <= 0 || out_g_o <= 0 || out_limit <= 0)
            $fatal(1, "vga_model: the cell parameters must be positive");
        for (int k = 0; k <= stages + 1; k++)
            if (pair_c[k] <= 0 || pair_r[k] <= 0 || cells[k] < 1)
                $fatal(1, "vga_model: stage %0d has no pair or no cell", k);
    endtask

    // bridge law

    // Inversion charge q from 2 q + ln q = x, by Newton steps on ln q
    function automatic real inversion_charge(input real x);
        real u;
        real f;
        u = (x < 0) ? x : $ln(x / 2.0 + 1.0);
        for (int step = 0; step < 40; step++) begin
            f = 2.0 * $exp(u) + u - x;
            u = u - f / (2.0 * $exp(u) + 1.0);
            if (f < 1e-12 && f > -1e-12) break;
        end
        return $exp(u);
    endfunction

    // Conductance of the bridge at zero drain-source voltage. In weak
    // inversion it is I_F / V_T with I_F = if_ref exp((V_G - vg_ref)/(n V_T)).
    function automatic real bridge_g(input real v_gate);
        real q;
        q = inversion_charge(bridge_x_ref + (v_gate - bridge_vg_ref) / (bridge_n * thermal_v));
        return bridge_ispec / thermal_v * q;
    endfunction

    // cells

    function automatic real ctrl_gain(input real v_gate);
        return ctrl_gm_in / (ctrl_gm_d + ctrl_g_o + 2.0 * bridge_g(v_gate));
    endfunction

    // The input capacitance of each cell on its pair, with the Miller share at its own gain
    function automatic real cell_input_c(input int k, input real v_gate);
        if (k == 0) return cells[0] * in_c_in;
        if (k == stages + 1) return cells[k] * out_c_in;
        return cells[k] * (ctrl_c_gs + ctrl_c_gd * (1.0 + ctrl_gain(v_gate)));
    endfunction

    function automatic real pair_node_c(input int k, input real v_gate);
        return pair_cp[k] + pair_cw[k] + cell_input_c(k, v_gate);
    endfunction

    function automatic real cell_g(input int k, input real v_gate);
        if (k == 0) return cells[0] * in_g_o;
        if (k == stages + 1) return cells[k] * out_g_o;
        return cells[k] * (ctrl_gm_d + ctrl_g_o + 2.0 * bridge_g(v_gate));
    endfunction

    function automatic real cell_gm(input int k);
        if (k == 0) return cells[0] * in_gm_in;
        if (k == stages + 1) return cells[k] * out_gm_in;
        return cells[k] * ctrl_gm_in;
    endfunction

    function automatic real cell_own_c(input int k);
        if (k == 0) return cells[0] * in_c_out + cell_cw[0];
        if (k == stages + 1) return cells[k] * out_c_out + cell_cw[k] + load_c;
        return cells[k] * ctrl_c_out + cell_cw[k];
    endfunction

    // Admittance that pair k presents to the cell before it, a series capacitor
    // into a node of G = 1/R and B = omega C_node. Through the nearly shorted
    // capacitor the rhigh resistor loads that cell by about 1%, so we keep it.
    function automatic real pair_load_g(input int k, input real v_gate, input real omega);
        real series_b;
        real node_b;
        real node_g;
        series_b = omega * pair_c[k];
        node_b = omega * pair_node_c(k, v_gate);
        node_g = 1.0 / pair_r[k];
        return series_b * series_b * node_g / (node_g * node_g + (node_b + series_b) * (node_b + series_b));
    endfunction

    function automatic real pair_load_b(input int k, input real v_gate, input real omega);
        real series_b;
        real node_b;
        real node_g;
        series_b = omega * pair_c[k];
        node_b = omega * pair_node_c(k, v_gate);
        node_g = 1.0 / pair_r[k];
        return series_b * (node_g * node_g + node_b * node_b + node_b * series_b)
            / (node_g * node_g + (node_b + series_b) * (node_b + series_b));
    endfunction

    // small-signal gain

    function automatic real gain_db(input real v_ctrl, input real freq);
        real omega;
        real total;
        real g;
        real b;
        real c;
        omega = 2.0 * pi * freq;
        total = 1.0;
        for (int k = 0; k <= stages + 1; k++) begin
            // coupling highpass into the cell's input node
            c = pair_c[k] + pair_node_c(k, v_ctrl);
            total = total * omega * pair_c[k] / $sqrt(1.0 / (pair_r[k] * pair_r[k]) + omega * omega * c * c);

            // cell into its own output admittance and the next pair
            g = cell_g(k, v_ctrl);
            b = omega * cell_own_c(k);
            if (k <= stages) begin
                g = g + pair_load_g(k + 1, v_ctrl, omega);
                b = b + pair_load_b(k + 1, v_ctrl, omega);
            end
            total = total * cell_gm(k) / $sqrt(g * g + b * b);
        end
        return 20.0 * $log10(total);
    endfunction

    // transient

    real pair_share[0:max_stages+1];
    real pair_decay[0:max_stages+1];
    real pair_state[0:max_stages+1];
    real cell_gain[0:max_stages+1];
    real cell_decay[0:max_stages+1];
    real cell_state[0:max_stages+1];
    real coefficient_vctrl;

    // Well above the highpass the next pair loads a cell with its resistor
    // scaled by the capacitive share squared, in parallel with the series
    // capacitance, so the transient takes those values at every frequency.
    task automatic update_coefficients(input real v_ctrl);
        real node;
        real total_c;
        real share;
        real g;
        real c;
        real step_s;
        step_s = step_ns * 1e-9;
        for (int k = 0; k <= stages + 1; k++) begin
            node = pair_node_c(k, v_ctrl);
            pair_share[k] = pair_c[k] / (pair_c[k] + node);
            pair_decay[k] = $exp(-step_s / (pair_r[k] * (pair_c[k] + node)));
        end
        for (int k = 0; k <= stages + 1; k++) begin
            g = cell_g(k, v_ctrl);
            c = cell_own_c(k);
            if (k <= stages) begin
                node = pair_node_c(k + 1, v_ctrl);
                total_c = pair_c[k + 1] + node;
                share = pair_c[k + 1] / total_c;
                g = g + share * share / pair_r[k + 1];
                c = c + pair_c[k + 1] * node / total_c;
            end
            cell_gain[k] = cell_gm(k) / g;
            cell_decay[k] = $exp(-step_s * g / c);
        end
        coefficient_vctrl = v_ctrl;
    endtask

    // Each pair is its divided input less a lowpass of it, and each cell a
    // gain into one pole, with the soft limit ahead of C6's pole.
    task automatic advance();
        real signal;
        real drive;
        if (vctrl != coefficient_vctrl) update_coefficients(vctrl);
        signal = vin;
        for (int k = 0; k <= stages + 1; k++) begin
            drive = pair_share[k] * signal;
            pair_state[k] = drive + (pair_state[k] - drive) * pair_decay[k];
            signal = drive - pair_state[k];

            drive = cell_gain[k] * signal;
            if (k == stages + 1) drive = out_limit * $tanh(drive / out_limit);
            cell_state[k] = drive + (cell_state[k] - drive) * cell_decay[k];
            signal = cell_state[k];
        end
        vout = signal;
    endtask

    initial begin
        string path;
        real reference_q;
        stages = 0;
        for (int k = 0; k <= max_stages + 1; k++) begin
            pair_c[k] = 0; pair_r[k] = 0; pair_cp[k] = 0; pair_cw[k] = 0;
            cell_cw[k] = 0; cells[k] = 0; pair_state[k] = 0; cell_state[k] = 0;
        end
        if (!$value$plusargs("vga_params=%s", path)) $fatal(1, "vga_model: no +vga_params=FILE");
        load_params(path);
        check_params();
        thermal_v = boltzmann * (temp_c + 273.15) / charge;

        // forward current I_F = I_spec (q^2 + q) gives the charge at the reference
        reference_q = (-1.0 + $sqrt(1.0 + 4.0 * bridge_if_ref / bridge_ispec)) / 2.0;
        bridge_x_ref = 2.0 * reference_q + $ln(reference_q);

        update_coefficients(vctrl);
        vout = 0;
        ready = 1;
        forever #(step_ns) advance();
    end

endmodule
