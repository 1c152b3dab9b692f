// Real-number model of the Helvane VGA cascade for top-level simulation.
// Every step_ns the differential input passes C1, the controlled cells and C6,
// each behind its coupling highpass and ahead of its own output pole, with a
// soft limit at C6. A controlled cell has the gain gm_in / (gm_d + g_o + 2 g_b),
// where the bridge conductance g_b grows exponentially with vctrl in weak
// inversion and bends over in moderate inversion. Wiring between two nodes of
// the chain enters gain_db() by the Miller theorem at the levels of the nodes,
// and the transient as a capacitive tie from one node to the other.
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

    // Node 0 is the input, node 2k+1 the input of cell k and node 2k+2 its
    // output. couple holds the wiring between two nodes per half circuit, and
    // level and phase the signal on each node relative to the input, from the
    // last pass.
    localparam int max_nodes = 2 * max_stages + 5;
    real couple[0:max_nodes-1][0:max_nodes-1];
    real level[0:max_nodes-1];
    real phase[0:max_nodes-1];
    real next_level[0:max_nodes-1];
    real next_phase[0:max_nodes-1];
    int last_node;
    localparam int max_passes = 100;

    bit ready = 0;

    // parameter file

`include "param_file.svh"

    // Two nodes with no wiring between them have no line
    function automatic real lookup_or_zero(input string name);
        return lookup_or_default(name, 1'b0, 0.0);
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
        last_node = 2 * stages + 4;
        for (int first = 0; first < last_node; first++) begin
            for (int second = first + 1; second <= last_node; second++) begin
                couple[first][second] = lookup_or_zero($sformatf("couple_%0d_%0d", first, second));
                couple[second][first] = couple[first][second];
            end
        end
        check_all_used();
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

    // Gate voltage of one bridge unit that is diode-connected and saturated at
    // forward current I_F = I_spec (q^2 + q), with its source at the cells'
    // common mode. Valid once ready is set.
    function automatic real bridge_gate(input real current);
        real q;
        q = (-1.0 + $sqrt(1.0 + 4.0 * current / bridge_ispec)) / 2.0;
        return bridge_vg_ref + (2.0 * q + $ln(q) - bridge_x_ref) * bridge_n * thermal_v;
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

    // Wiring from a node to the others, with the others held still
    function automatic real wire_c(input int node);
        real c;
        c = 0;
        for (int other = 0; other <= last_node; other++) c += couple[node][other];
        return c;
    endfunction

    function automatic real pair_node_c(input int k, input real v_gate);
        return pair_cp[k] + pair_cw[k] + wire_c(2 * k + 1) + cell_input_c(k, v_gate);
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
        real wiring;
        wiring = cell_cw[k] + wire_c(2 * k + 2);
        if (k == 0) return cells[0] * in_c_out + wiring;
        if (k == stages + 1) return cells[k] * out_c_out + wiring + load_c;
        return cells[k] * ctrl_c_out + wiring;
    endfunction

    // small-signal gain

    // Miller theorem on the wiring. Against a node at r exp(j phi) times this
    // one, a coupling C draws j omega C (1 - r cos phi) + omega C r sin phi, so
    // the other node takes C r cos phi off what wire_c counts and adds a
    // conductance.
    function automatic real coupled_c(input int node);
        real c;
        c = 0;
        for (int other = 0; other <= last_node; other++)
            if (couple[node][other] != 0)
                c -= couple[node][other] * level[other] / level[node] * $cos(phase[other] - phase[node]);
        return c;
    endfunction

    function automatic real coupled_g(input int node, input real omega);
        real g;
        g = 0;
        for (int other = 0; other <= last_node; other++)
            if (couple[node][other] != 0)
                g += omega * couple[node][other] * level[other] / level[node] * $sin(phase[other] - phase[node]);
        return g;
    endfunction

    // The levels set the Miller shares and the shares the levels, so we repeat
    // whole passes until the output settles. The first pass, with every node
    // alike, leaves the couplings out. It need not settle when the wiring feeds
    // back more signal than it takes.
    function automatic void reset_levels();
        for (int node = 0; node <= last_node; node++) begin
            level[node] = 1.0;
            phase[node] = 0;
            next_level[node] = 1.0;
            next_phase[node] = 0;
        end
    endfunction

    function automatic bit settled(input int pass);
        real change;
        change = next_level[last_node] / level[last_node] - 1.0;
        for (int node = 0; node <= last_node; node++) begin
            level[node] = next_level[node];
            phase[node] = next_phase[node];
        end
        if (pass > 0 && change < 1e-9 && change > -1e-9) return 1;
        if (pass == max_passes - 1) $fatal(1, "vga_model: the wiring's feedback does not settle");
        return 0;
    endfunction

    function automatic real pair_node_g(input int k, input real omega);
        return 1.0 / pair_r[k] + coupled_g(2 * k + 1, omega);
    endfunction

    function automatic real pair_node_b(input int k, input real v_gate, input real omega);
        return omega * (pair_node_c(k, v_gate) + coupled_c(2 * k + 1));
    endfunction

    // Admittance that pair k presents to the cell before it, a series capacitor
    // into a node of G = 1/R and B = omega C_node. Through the nearly shorted
    // capacitor the rhigh resistor loads that cell by about 1%, so we keep it.
    // It returns the conductance, or the susceptance when susceptance is set.
    function automatic real pair_load(input int k, input real v_gate, input real omega, input bit susceptance);
        real series_b;
        real node_b;
        real node_g;
        real denominator;
        series_b = omega * pair_c[k];
        node_b = pair_node_b(k, v_gate, omega);
        node_g = pair_node_g(k, omega);
        denominator = node_g * node_g + (node_b + series_b) * (node_b + series_b);
        if (susceptance)
            return series_b * (node_g * node_g + node_b * node_b + node_b * series_b) / denominator;
        return series_b * series_b * node_g / denominator;
    endfunction

    function automatic real gain_db(input real v_ctrl, input real freq);
        real omega;
        real g;
        real b;
        omega = 2.0 * pi * freq;
        reset_levels();
        for (int pass = 0; pass < max_passes; pass++) begin
            for (int k = 0; k <= stages + 1; k++) begin
                // coupling highpass j omega C_pair / (G + j omega C_pair + j B_node) into the cell's input node
                g = pair_node_g(k, omega);
                b = omega * pair_c[k] + pair_node_b(k, v_ctrl, omega);
                next_level[2 * k + 1] = next_level[2 * k] * omega * pair_c[k] / $sqrt(g * g + b * b);
                next_phase[2 * k + 1] = next_phase[2 * k] + pi / 2.0 - $atan2(b, g);

                // cell into its own output admittance and the next pair
                g = cell_g(k, v_ctrl) + coupled_g(2 * k + 2, omega);
                b = omega * (cell_own_c(k) + coupled_c(2 * k + 2));
                if (k <= stages) begin
                    g = g + pair_load(k + 1, v_ctrl, omega, 1'b0);
                    b = b + pair_load(k + 1, v_ctrl, omega, 1'b1);
                end
                next_level[2 * k + 2] = next_level[2 * k + 1] * cell_gm(k) / $sqrt(g * g + b * b);
                next_phase[2 * k + 2] = next_phase[2 * k + 1] - $atan2(b, g);
            end
            if (settled(pass)) break;
        end
        return 20.0 * $log10(level[last_node]);
    endfunction

    // transient

    real pair_share[0:max_stages+1];
    real pair_decay[0:max_stages+1];
    real pair_state[0:max_stages+1];
    real cell_gain[0:max_stages+1];
    real cell_decay[0:max_stages+1];
    real cell_state[0:max_stages+1];
    int tie_count[0:max_nodes-1];
    int tie_node[0:max_nodes-1][0:max_nodes-1];
    real tie[0:max_nodes-1][0:max_nodes-1];
    real node_v[0:max_nodes-1];
    real node_change[0:max_nodes-1];
    real coefficient_vctrl;

    // each coupling's share of its node's capacitance
    function automatic void set_ties(input int node, input real total_c);
        tie_count[node] = 0;
        for (int other = 0; other <= last_node; other++) begin
            if (couple[node][other] != 0 && total_c > 0) begin
                tie_node[node][tie_count[node]] = other;
                tie[node][tie_count[node]] = couple[node][other] / total_c;
                tie_count[node]++;
            end
        end
    endfunction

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
            total_c = pair_c[k] + pair_node_c(k, v_ctrl);
            if (total_c <= 0) $fatal(1, "vga_model: node %0d has no capacitance", 2 * k + 1);
            pair_share[k] = pair_c[k] / total_c;
            pair_decay[k] = $exp(-step_s / (pair_r[k] * total_c));
            set_ties(2 * k + 1, total_c);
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
            if (c < 0) $fatal(1, "vga_model: node %0d has negative capacitance", 2 * k + 2);
            cell_gain[k] = cell_gm(k) / g;
            cell_decay[k] = $exp(-step_s * g / c);
            set_ties(2 * k + 2, c);
        end
        coefficient_vctrl = v_ctrl;
    endtask

    function automatic void set_node(input int node, input real value);
        node_change[node] = value - node_v[node];
        node_v[node] = value;
    endfunction

    // Each pair node follows the capacitance-weighted mean of the nodes that
    // it is tied to, less a lowpass of it. Each cell is a gain into one pole,
    // with the soft limit ahead of C6's pole, plus the steps that the wiring
    // couples in. Nodes further on couple in with their last step's values.
    task automatic advance();
        real drive;
        int node;
        if (vctrl != coefficient_vctrl) update_coefficients(vctrl);
        set_node(0, vin);
        for (int k = 0; k <= stages + 1; k++) begin
            node = 2 * k + 1;
            drive = pair_share[k] * node_v[node - 1];
            for (int j = 0; j < tie_count[node]; j++) drive += tie[node][j] * node_v[tie_node[node][j]];
            pair_state[k] = drive + (pair_state[k] - drive) * pair_decay[k];
            set_node(node, drive - pair_state[k]);

            drive = cell_gain[k] * node_v[node];
            if (k == stages + 1) drive = out_limit * $tanh(drive / out_limit);
            cell_state[k] = drive + (cell_state[k] - drive) * cell_decay[k];
            for (int j = 0; j < tie_count[node + 1]; j++)
                cell_state[k] += tie[node + 1][j] * node_change[tie_node[node + 1][j]];
            set_node(node + 1, cell_state[k]);
        end
        vout = node_v[last_node];
    endtask

    initial begin
        string path;
        real reference_q;
        stages = 0;
        for (int k = 0; k <= max_stages + 1; k++) begin
            pair_c[k] = 0; pair_r[k] = 0; pair_cp[k] = 0; pair_cw[k] = 0;
            cell_cw[k] = 0; cells[k] = 0; pair_state[k] = 0; cell_state[k] = 0;
        end
        for (int first = 0; first < max_nodes; first++) begin
            node_v[first] = 0;
            node_change[first] = 0;
            for (int second = 0; second < max_nodes; second++) couple[first][second] = 0;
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
