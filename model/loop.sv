// Modulator loop model

`timescale 1ns / 1ps

module loop_model #(
    parameter int STEPS = 16                // integration steps a 50 ns tick
) (
    input  logic        clk20,
    input  logic        clk_cmp,
    input  logic        fb,
    input  logic        chop,
    input  logic        rst_int,
    input  logic        gain_four,
    input  logic        twotap,
    input  real         x_dc,               // channel voltages, volts
    input  real         y_dc,
    input  real         sine_amp,           // on X, and opposite on Y
    input  real         sine_hz,
    input  real         ripple,             // differential amplitude on X
    input  logic [31:0] seed,
    output logic        cmp
);

    localparam real TICK = 50.0e-9;
    localparam real T = 16.0 * TICK;
    localparam real H = TICK / STEPS;
    localparam real PI = 3.14159265358979323846;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real RIPPLE_HZ = 156.25e3;
    localparam int  POLES = 12;             // flicker poles, two a decade from 1 Hz

    // ---- Parameter file --------------------------------------------------------------------

    localparam int NAMES = 36;
    localparam int LEVELS = 7;              // swings of the gain tables
    string names [NAMES];
    real   values [NAMES];
    bit    seen [NAMES];
    string params_path;
    string corner = "not given";
    string netlist = "not given";

    real r_unit, ron_in, ron_fb, rs, c1, c2, r2, rz2, a1, gbw1, vos1, vos1_res, vn1, vf1_100;
    real q_toggle_pos, q_toggle_neg, e_edge, e_chop, a2, gbw2, cmp_offset, cmp_delay, t_drv, temp;
    real level [LEVELS];                    // volts differential
    real gain_at [2][LEVELS];               // [OTA1, OTA2][level]: DC gain at that output swing
    real error_at [2][LEVELS];              // input error that holds each swing
    real slope_at [2][LEVELS];              // change of 1/gain a volt above each swing

    function automatic int name_index(string name);
        for (int k = 0; k < NAMES; k++)
            if (names[k] == name) return k;
        return -1;
    endfunction

    // Compare characters by their codes, since Icarus misreads escaped one-character literals
    localparam byte TAB = 8'd9, LF = 8'd10, CR = 8'd13, SPACE = 8'd32, HASH = 8'd35, PLUS = 8'd43;
    localparam byte MINUS = 8'd45, DOT = 8'd46, ZERO = 8'd48, NINE = 8'd57, UPPER_E = 8'd69, LOWER_E = 8'd101;

    function automatic bit is_blank(byte c);
        return (c == SPACE) || (c == TAB) || (c == CR) || (c == LF);
    endfunction

    function automatic bit is_digit(byte c);
        return (c >= ZERO) && (c <= NINE);
    endfunction

    // Accept [sign] digits [. digits] [e [sign] digits], nothing else
    function automatic bit is_number(string s);
        int i = 0;
        int mantissa = 0;
        int exponent = 0;
        if (i < s.len() && (s[i] == PLUS || s[i] == MINUS)) i++;
        while (i < s.len() && is_digit(s[i])) begin i++; mantissa++; end
        if (i < s.len() && s[i] == DOT) begin
            i++;
            while (i < s.len() && is_digit(s[i])) begin i++; mantissa++; end
        end
        if (mantissa == 0) return 0;
        if (i < s.len() && (s[i] == LOWER_E || s[i] == UPPER_E)) begin
            i++;
            if (i < s.len() && (s[i] == PLUS || s[i] == MINUS)) i++;
            while (i < s.len() && is_digit(s[i])) begin i++; exponent++; end
            if (exponent == 0) return 0;
        end
        return i == s.len();
    endfunction

    // Keep the words after a comment's leading "corner" or "netlist"
    function automatic string after_key(string comment, string key);
        string text;
        text = trim(comment);
        if (text.len() <= key.len() + 1 || text.substr(0, key.len() - 1) != key || !is_blank(text[key.len()]))
            return "";
        return trim(text.substr(key.len(), text.len() - 1));
    endfunction

    task automatic name_parameters();
        names[0]  = "r_unit";       names[1]  = "ron_in";       names[2]  = "ron_fb";
        names[3]  = "rs";           names[4]  = "c1";           names[5]  = "c2";
        names[6]  = "r2";           names[7]  = "rz2";          names[8]  = "a1";
        names[9]  = "gbw1";         names[10] = "vos1";         names[11] = "vos1_res";
        names[12] = "vn1";          names[13] = "vf1_100";      names[14] = "q_toggle_pos";
        names[15] = "q_toggle_neg"; names[16] = "e_edge";       names[17] = "e_chop";
        names[18] = "a2";           names[19] = "gbw2";         names[20] = "cmp_offset";
        names[21] = "cmp_delay";    names[22] = "t_drv";        names[23] = "temp";
        names[24] = "a1_v400";      names[25] = "a1_v700";      names[26] = "a1_v1000";
        names[27] = "a1_v1200";     names[28] = "a1_v1400";     names[29] = "a1_v1600";
        names[30] = "a2_v400";      names[31] = "a2_v700";      names[32] = "a2_v1000";
        names[33] = "a2_v1200";     names[34] = "a2_v1400";     names[35] = "a2_v1600";
    endtask

    task automatic read_parameters();
        int fd, number, k, first, count;
        string line, text, found, word, tokens [2];
        real value;

        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "loop_model: no parameter file; give +params=FILE");
        fd = $fopen(params_path, "r");
        if (fd == 0) $fatal(1, "loop_model: can't open parameter file %s", params_path);

        number = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            number++;

            // Split off the comment
            text = line;
            for (int i = 0; i < line.len(); i++) begin
                if (line[i] == HASH) begin
                    if (i == 0) text = "";
                    else text = line.substr(0, i - 1);
                    found = after_key(line.substr(i + 1, line.len() - 1), "corner");
                    if (found != "") corner = found;
                    found = after_key(line.substr(i + 1, line.len() - 1), "netlist");
                    if (found != "") netlist = found;
                    break;
                end
            end

            // Split the rest into words
            count = 0;
            first = -1;
            for (int i = 0; i <= text.len(); i++) begin
                if (i == text.len() || is_blank(text[i])) begin
                    if (first >= 0) begin
                        if (count < 2) tokens[count] = text.substr(first, i - 1);
                        count++;
                        first = -1;
                    end
                end else if (first < 0) begin
                    first = i;
                end
            end
            if (count == 0) continue;
            if (count != 2 || !is_number(tokens[1]))
                $fatal(1, "loop_model: %s line %0d is not 'name value': %s", params_path, number, trim(line));

            // Store the value
            k = name_index(tokens[0]);
            if (k < 0) $fatal(1, "loop_model: %s line %0d: unknown name %s", params_path, number, tokens[0]);
            if (seen[k]) $fatal(1, "loop_model: %s line %0d: %s given twice", params_path, number, tokens[0]);
            word = tokens[1];
            if ($sscanf(word, "%f", value) != 1)
                $fatal(1, "loop_model: %s line %0d: can't read %s", params_path, number, word);
            values[k] = value;
            seen[k] = 1'b1;
        end
        $fclose(fd);

        for (int i = 0; i < NAMES; i++)
            if (!seen[i]) $fatal(1, "loop_model: %s gives no %s", params_path, names[i]);
    endtask

    function automatic string trim(string s);
        int first = 0;
        int last = s.len() - 1;
        while (first <= last && is_blank(s[first])) first++;
        while (last >= first && is_blank(s[last])) last--;
        if (first > last) return "";
        return s.substr(first, last);
    endfunction

    task automatic check_parameters();
        r_unit = values[0];       ron_in = values[1];       ron_fb = values[2];
        rs = values[3];           c1 = values[4];           c2 = values[5];
        r2 = values[6];           rz2 = values[7];          a1 = values[8];
        gbw1 = values[9];         vos1 = values[10];        vos1_res = values[11];
        vn1 = values[12];         vf1_100 = values[13];     q_toggle_pos = values[14];
        q_toggle_neg = values[15]; e_edge = values[16];     e_chop = values[17];
        a2 = values[18];          gbw2 = values[19];        cmp_offset = values[20];
        cmp_delay = values[21];   t_drv = values[22];       temp = values[23];
        level[0] = 0.0;  level[1] = 0.4;  level[2] = 0.7;  level[3] = 1.0;
        level[4] = 1.2;  level[5] = 1.4;  level[6] = 1.6;
        gain_at[0][0] = a1;
        gain_at[1][0] = a2;
        for (int k = 1; k < LEVELS; k++) begin
            gain_at[0][k] = values[23 + k];
            gain_at[1][k] = values[29 + k];
        end

        // Reject values the equations can't take
        if (!(r_unit > 0.0 && rs > 0.0 && ron_fb > 0.0 && ron_in >= 0.0 && c1 > 0.0 && c2 > 0.0 &&
              r2 > 0.0 && rz2 >= 0.0 && a1 > 0.0 && a2 > 0.0 && gbw1 > 0.0 && gbw2 > 0.0 &&
              vn1 >= 0.0 && vf1_100 >= 0.0 && temp >= 0.0))
            $fatal(1, "loop_model: %s: resistances, capacitances, gains and bandwidths must be positive (rs and ron_fb above 0), noise densities and temp not negative", params_path);
        for (int k = 1; k < LEVELS; k++)
            if (!(gain_at[0][k] >= 1.0 && gain_at[1][k] >= 1.0))
                $fatal(1, "loop_model: %s: the gains at each swing (a1_v..., a2_v...) must be at least 1", params_path);
        if (!(cmp_delay >= 1e-12 && cmp_delay < TICK && t_drv >= 0.0 && t_drv < TICK))
            $fatal(1, "loop_model: %s: cmp_delay must lie within 1 ps to 50 ns and t_drv within 0 to 50 ns", params_path);
    endtask

    initial begin
        name_parameters();
        read_parameters();
        check_parameters();
        $display("loop_model: parameters from %s (corner %s, netlist %s)", params_path, corner, netlist);
    end

    // ---- Noise generator -------------------------------------------------------------------
    // Draw from xorshift64* through Box-Muller pairs, in the same order in every simulator

    bit [63:0] rng;
    bit        spare_ready;
    real       spare;

    function automatic bit [63:0] splitmix(bit [63:0] z);
        z = z ^ (z >> 30);
        z = z * 64'hBF58476D1CE4E5B9;
        z = z ^ (z >> 27);
        z = z * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    function automatic real uniform();
        bit [52:0] word;
        rng = rng ^ (rng >> 12);
        rng = rng ^ (rng << 25);
        rng = rng ^ (rng >> 27);
        word = 53'((rng * 64'h2545F4914F6CDD1D) >> 11);
        return (real'(word[52:32]) * 4294967296.0 + real'(word[31:0]) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gauss();
        real radius, angle;
        if (spare_ready) begin
            spare_ready = 1'b0;
            return spare;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        spare = radius * $sin(angle);
        spare_ready = 1'b1;
        return radius * $cos(angle);
    endfunction

    // ---- Input network ---------------------------------------------------------------------
    // Pins behind rs, g input units per pin into its summing node, and each feedback unit as two
    // halves of 2R. Halves 1 meet at A1/B1 and are switched by fb, halves 2 meet at A2/B2 and are
    // switched by the second tap (fb itself unless two-tap). Each group's crossing is ron_fb, so
    // the two together are the circuit's crossing of two units. Node voltages are taken from 0.6 V.

    localparam int XP = 0, XN = 1, YP = 2, YN = 3, A1 = 4, B1 = 5, A2 = 6, B2 = 7;
    localparam int VGP = 4, VGN = 5;        // known inputs after the four sources

    real node [0:7][0:7];                   // nodal conductances
    real drive [0:7][0:5];                  // conductance to each known input; solved in place
    real link_g [0:15];                     // branches from a node to a summing node
    int  link_node [0:15];
    int  link_to [0:15];
    int  links;

    // A switch state is {gain four, second tap on, fb, second tap}
    real source_gain [0:15][0:3];           // [state][source]: d(i_p - i_n)/d(source)
    real g_sum [0:15];                      // -d(i_p - i_n)/d(vg)

    // verilator lint_off UNUSEDSIGNAL
    task automatic stamp(int i, int j, real g);
        node[i][i] += g;
        node[j][j] += g;
        node[i][j] -= g;
        node[j][i] -= g;
    endtask

    task automatic stamp_input(int i, int input_index, real g);
        node[i][i] += g;
        drive[i][input_index] += g;
        if (input_index >= VGP) begin
            link_g[links] = g;
            link_node[links] = i;
            link_to[links] = input_index;
            links++;
        end
    endtask

    task automatic solve_network(logic [3:0] state);
        real g_in, g_half, g_cross, pivot, factor, swap, d_p, d_n;
        int  best;

        g_in = (state[3] ? 4.0 : 1.0) / (r_unit + ron_in);
        g_half = 1.0 / (2.0 * r_unit);
        g_cross = 1.0 / ron_fb;
        for (int i = 0; i < 8; i++) begin
            for (int j = 0; j < 8; j++) node[i][j] = 0.0;
            for (int j = 0; j < 6; j++) drive[i][j] = 0.0;
        end
        links = 0;

        // Stamp sources, input units, feedback halves and the crossings
        for (int p = XP; p <= YN; p++) stamp_input(p, p, 1.0 / rs);
        stamp_input(XP, VGP, g_in);
        stamp_input(YN, VGP, g_in);
        stamp_input(XN, VGN, g_in);
        stamp_input(YP, VGN, g_in);
        stamp(XP, A1, g_half);
        stamp(YP, A1, g_half);
        stamp(XN, B1, g_half);
        stamp(YN, B1, g_half);
        stamp(XP, A2, g_half);
        stamp(YP, A2, g_half);
        stamp(XN, B2, g_half);
        stamp(YN, B2, g_half);
        stamp_input(A1, state[1] ? VGN : VGP, g_cross);
        stamp_input(B1, state[1] ? VGP : VGN, g_cross);
        if (state[2]) begin
            stamp_input(A2, state[0] ? VGN : VGP, g_cross);
            stamp_input(B2, state[0] ? VGP : VGN, g_cross);
        end

        // Solve for the node voltages per unit of each input
        for (int c = 0; c < 8; c++) begin
            best = c;
            for (int r = c + 1; r < 8; r++)
                if ((node[r][c] < 0.0 ? -node[r][c] : node[r][c]) > (node[best][c] < 0.0 ? -node[best][c] : node[best][c])) best = r;
            for (int j = 0; j < 8; j++) begin swap = node[c][j]; node[c][j] = node[best][j]; node[best][j] = swap; end
            for (int j = 0; j < 6; j++) begin swap = drive[c][j]; drive[c][j] = drive[best][j]; drive[best][j] = swap; end
            pivot = node[c][c];
            for (int r = 0; r < 8; r++) begin
                if (r == c) continue;
                factor = node[r][c] / pivot;
                for (int j = 0; j < 8; j++) node[r][j] -= factor * node[c][j];
                for (int j = 0; j < 6; j++) drive[r][j] -= factor * drive[c][j];
            end
        end
        for (int r = 0; r < 8; r++)
            for (int j = 0; j < 6; j++) drive[r][j] /= node[r][r];

        // Sum the branch currents into each summing node
        for (int j = 0; j < 6; j++) begin
            d_p = 0.0;
            d_n = 0.0;
            for (int b = 0; b < links; b++) begin
                if (link_to[b] == VGP) d_p += link_g[b] * (drive[link_node[b]][j] - (j == VGP ? 1.0 : 0.0));
                else                   d_n += link_g[b] * (drive[link_node[b]][j] - (j == VGN ? 1.0 : 0.0));
            end
            if (j < 4) source_gain[state][j] = d_p - d_n;
            else if (j == VGP) g_sum[state] = -(d_p - d_n) / 2.0;
            else g_sum[state] += (d_p - d_n) / 2.0;
        end
    endtask
    // verilator lint_on UNUSEDSIGNAL

    // ---- Loop equations --------------------------------------------------------------------
    // States: u = vg + v1 (the C1 pair's differential voltage), v1, w (the C2 pair's), v2.
    // Inputs: i1 (current into the summing nodes, p minus n), ve (OTA1's input error),
    // ic (the direct path's current into OTA2's summing nodes), ve2 (OTA2's input error). A step
    // is x <- phi x + gam in, exact for inputs held over it. Each switch state has its own phi,
    // since the summing nodes' load changes while the two taps of the split feedback differ or
    // the second is open, and each has three step lengths: a whole step, and the parts before
    // and after the fb edge reaches the switches. The OTAs' gains a1 and a2 are their gains at
    // zero swing; what they lose at a swing enters as the input errors, from the state at each
    // step's start.

    localparam logic [1:0] WHOLE = 2'd0, BEFORE = 2'd1, AFTER = 2'd2;
    localparam logic [2:0] REFERENCE = 3'b111;     // fb = 1 on both taps, as fbsw_edge drives it

    real phi [0:15][0:2][0:3][0:3];         // [state][part][row][column]
    real gam [0:15][0:2][0:3][0:3];
    real x [0:3];
    real x_next [0:3];
    real expo [0:7][0:7];
    real term [0:7][0:7];
    real total [0:7][0:7];
    real scratch [0:7][0:7];

    task automatic exponentiate();
        real norm, row;
        int  halvings;

        // Scale the exponent below 0.5
        norm = 0.0;
        for (int i = 0; i < 8; i++) begin
            row = 0.0;
            for (int j = 0; j < 8; j++) row += (expo[i][j] < 0.0) ? -expo[i][j] : expo[i][j];
            if (row > norm) norm = row;
        end
        halvings = 0;
        while (norm > 0.5) begin
            norm /= 2.0;
            halvings++;
            for (int i = 0; i < 8; i++)
                for (int j = 0; j < 8; j++) expo[i][j] /= 2.0;
        end

        // Sum the Taylor series
        for (int i = 0; i < 8; i++)
            for (int j = 0; j < 8; j++) begin
                total[i][j] = (i == j) ? 1.0 : 0.0;
                term[i][j] = total[i][j];
            end
        for (int k = 1; k <= 20; k++) begin
            for (int i = 0; i < 8; i++)
                for (int j = 0; j < 8; j++) begin
                    scratch[i][j] = 0.0;
                    for (int m = 0; m < 8; m++) scratch[i][j] += term[i][m] * expo[m][j];
                end
            for (int i = 0; i < 8; i++)
                for (int j = 0; j < 8; j++) begin
                    term[i][j] = scratch[i][j] / k;
                    total[i][j] += term[i][j];
                end
        end

        // Square back
        repeat (halvings) begin
            for (int i = 0; i < 8; i++)
                for (int j = 0; j < 8; j++) begin
                    scratch[i][j] = 0.0;
                    for (int m = 0; m < 8; m++) scratch[i][j] += total[i][m] * total[m][j];
                end
            for (int i = 0; i < 8; i++)
                for (int j = 0; j < 8; j++) total[i][j] = scratch[i][j];
        end
    endtask

    task automatic discretise(logic [3:0] state, logic [1:0] part, real length);
        real wp1, wp2, k2, g;
        wp1 = 2.0 * PI * gbw1 / a1;
        wp2 = 2.0 * PI * gbw2 / a2;
        k2 = 1.0 / (r2 + rz2);
        g = g_sum[state];
        for (int i = 0; i < 8; i++)
            for (int j = 0; j < 8; j++) expo[i][j] = 0.0;

        // Write C1 du/dt = i1 - g vg with vg = u - v1
        expo[0][0] = -g / c1;
        expo[0][1] = g / c1;
        expo[0][4] = 1.0 / c1;

        // Write OTA1 as one pole: dv1/dt = wp1 (a1 (vg + ve) - v1)
        expo[1][0] = wp1 * a1;
        expo[1][1] = -wp1 * (a1 + 1.0);
        expo[1][5] = wp1 * a1;

        // Write C2 dw/dt = current through Rz2 and C2, (v1 - vg2)/R2 + ic
        expo[2][1] = k2 / c2;
        expo[2][2] = -k2 / c2;
        expo[2][3] = k2 / c2;
        expo[2][6] = k2 * r2 / c2;

        // Write OTA2 as one pole on vg2 + ve2, vg2 = k2 (rz2 v1 + r2 w - r2 v2 + rz2 r2 ic)
        expo[3][1] = wp2 * a2 * k2 * rz2;
        expo[3][2] = wp2 * a2 * k2 * r2;
        expo[3][3] = -wp2 * (a2 * k2 * r2 + 1.0);
        expo[3][6] = wp2 * a2 * k2 * rz2 * r2;
        expo[3][7] = wp2 * a2;

        for (int i = 0; i < 8; i++)
            for (int j = 0; j < 8; j++) expo[i][j] *= length;
        exponentiate();
        for (int i = 0; i < 4; i++) begin
            for (int j = 0; j < 4; j++) phi[state][part][i][j] = total[i][j];
            for (int j = 0; j < 4; j++) gam[state][part][i][j] = total[i][4 + j];
        end
    endtask

    // ---- Set-up ----------------------------------------------------------------------------

    bit  ready = 1'b0;
    real sigma_ota;                         // per step, volts
    real sigma_res [2];                     // [gain four] per step, amperes differential
    real flicker [POLES];
    real flicker_keep [POLES];
    real flicker_kick [POLES];
    real dac_gain;                          // direct path, siemens per volt of X + Y per tap
    real q_mid, q_slope;                    // chop charge per toggle: q_mid + q_slope v1
    int  step_drv;
    real frac_drv;

    task automatic set_up();
        real units, sigma_pole;
        string gain_name, twotap_name;

        // Solve the network and the loop for each switch state
        step_drv = int'($floor(t_drv / H));
        frac_drv = t_drv / H - step_drv;
        for (int c = 0; c < 16; c++) begin
            solve_network(c[3:0]);
            discretise(c[3:0], WHOLE, H);
            discretise(c[3:0], BEFORE, frac_drv * H);
            discretise(c[3:0], AFTER, (1.0 - frac_drv) * H);
        end

        // Size the noise sources for the step
        for (int g = 0; g < 2; g++) begin
            units = 2.0 * ((g == 1) ? 4.0 : 1.0) / (r_unit + ron_in) + 2.0 / (r_unit + ron_fb);
            sigma_res[g] = $sqrt(2.0 * 4.0 * BOLTZMANN * temp * units / (2.0 * H));
        end
        sigma_ota = vn1 / $sqrt(2.0 * H);
        rng = splitmix({32'h6A09E667, seed});
        spare_ready = 1'b0;
        sigma_pole = vf1_100 * $sqrt(100.0 * $ln(10.0) / 2.0);
        for (int k = 0; k < POLES; k++) begin
            flicker_keep[k] = $exp(-2.0 * PI * $exp(k * $ln(10.0) / 2.0) * T);
            flicker_kick[k] = sigma_pole * $sqrt(1.0 - flicker_keep[k] * flicker_keep[k]);
            flicker[k] = (vf1_100 > 0.0) ? sigma_pole * gauss() : 0.0;
        end

        // Tabulate the input error that holds each swing, and 1/gain's slope above it
        for (int o = 0; o < 2; o++) begin
            error_at[o][0] = 0.0;
            for (int k = 1; k < LEVELS; k++)
                error_at[o][k] = error_at[o][k - 1]
                               + (level[k] - level[k - 1]) * (1.0 / gain_at[o][k - 1] + 1.0 / gain_at[o][k]) / 2.0;
            for (int k = 0; k < LEVELS - 1; k++)
                slope_at[o][k] = (1.0 / gain_at[o][k + 1] - 1.0 / gain_at[o][k]) / (level[k + 1] - level[k]);
            slope_at[o][LEVELS - 1] = 0.0;
        end

        // Weigh the direct path: it puts back on v2 what the late tap takes from v1
        dac_gain = T / (2.0 * (r_unit + ron_fb) * c1 * r2);
        q_mid = (q_toggle_pos + q_toggle_neg) / 2.0;
        q_slope = q_toggle_pos - q_toggle_neg;
        ready = 1'b1;

        // Pick the names with if, since Icarus pads a string chosen by ?: of unequal lengths
        if (gain_four) gain_name = "four";
        else gain_name = "one";
        if (twotap) twotap_name = "on";
        else twotap_name = "off";
        $display("loop_model: gain %s at the start, two-tap %s, %0d steps of %0.4f ns a tick, summing nodes %0.3f uS (gain four %0.3f uS)",
                 gain_name, twotap_name, STEPS, H * 1e9, g_sum[4'b0100] * 1e6, g_sum[4'b1100] * 1e6);
    endtask

    // ---- Tick by tick ----------------------------------------------------------------------
    // At each clk20 rise the state is carried over the tick that just ended with the registers
    // that held over it; seq's new values land after this block, in the same time step.

    real    t_last = -1.0;
    int     tick = 99;                      // index of the tick that starts at this rise
    logic   fb_last = 1'b0;
    logic   gain_last = 1'b0;
    logic   chop_last = 1'b0;
    logic   tap2 = 1'b0;
    logic   tap2_last = 1'b0;
    logic   tap2_on = 1'b1;
    logic   tap2_on_last = 1'b1;
    logic   history [1:4];                  // fb of the four periods before
    int     filled = -1;                    // bits in the history since the reset
    real    taps = 0.0;                     // direct path's weighted bits
    real    taps_last = 0.0;
    real    v1_peak = 0.0;
    real    v2_peak = 0.0;

    function automatic real sign(logic b);
        return b ? 1.0 : -1.0;
    endfunction

    // Integrate 1/gain from zero to the swing, 1/gain linear between levels and held past the last
    function automatic real swing_error(logic second, real v);
        real size, past;
        int  k;
        size = (v < 0.0) ? -v : v;
        k = 0;
        while (k < LEVELS - 1 && level[k + 1] <= size) k++;
        past = size - level[k];
        size = error_at[second][k] + past / gain_at[second][k] + slope_at[second][k] * past * past / 2.0;
        return (v < 0.0) ? -size : size;
    endfunction

    function automatic real network_current(logic [3:0] state, real x_now, real y_now);
        return (source_gain[state][0] - source_gain[state][1]) * x_now / 2.0
             + (source_gain[state][2] - source_gain[state][3]) * y_now / 2.0;
    endfunction

    task automatic step(logic [3:0] state, logic [1:0] part, real i1, real ve, real ic, real ve2);
        for (int i = 0; i < 4; i++)
            x_next[i] = phi[state][part][i][0] * x[0] + phi[state][part][i][1] * x[1]
                      + phi[state][part][i][2] * x[2] + phi[state][part][i][3] * x[3]
                      + gam[state][part][i][0] * i1 + gam[state][part][i][1] * ve
                      + gam[state][part][i][2] * ic + gam[state][part][i][3] * ve2;
        for (int i = 0; i < 4; i++) x[i] = x_next[i];
    endtask

    task automatic advance(real t_start);
        real t, x_now, y_now, swing, sum_now, ve_chop, i_noise, ve, ve2, q_fs, edges, peak;
        logic [3:0] old_state, new_state;
        bit toggled;

        // Move the taps at tick 1. For four periods after a reset the second tap's switches stay
        // open and the direct path counts only bits since the reset: v1 starts from zero, so a
        // tap of bits that never reached C1 would kick v2 by volts.
        toggled = (chop != chop_last);
        if (tick == 1) begin
            for (int k = 4; k > 1; k--) history[k] = history[k - 1];
            history[1] = fb_last;
            if (filled < 4) filled++;
            tap2 = twotap ? history[4] : fb;
            tap2_on = !twotap || filled == 4;
            taps = 0.0;
            if (twotap) begin
                taps = sign(fb) / 2.0;
                for (int k = 1; k <= 4; k++)
                    if (filled >= k) taps += sign(history[k]) / ((k == 4) ? 2.0 : 1.0);
            end
        end
        edges = ((fb != fb_last) ? 0.5 : 0.0) + ((tap2_on && tap2_on_last && tap2 != tap2_last) ? 0.5 : 0.0);
        old_state = {gain_last, tap2_on_last, fb_last, tap2_last};
        new_state = {gain_four, tap2_on, fb, tap2};
        ve_chop = (chop ? -vos1 : vos1) + vos1_res;

        // Step the flicker poles once a period
        if (tick == 0 && vf1_100 > 0.0)
            for (int k = 0; k < POLES; k++) flicker[k] = flicker_keep[k] * flicker[k] + flicker_kick[k] * gauss();
        for (int k = 0; k < POLES; k++) ve_chop += flicker[k];

        // Add the chop toggle's charge
        // The chopper also swaps the first stage's nodes, which carry the integrating current's
        // signal, so a toggle moves a further charge in proportion to that current. fbsw_edge's
        // e_chop minus e_edge is that charge per toggle at fb = 1 and X = Y (its chopped patterns
        // toggle twice in four periods at fb = 1, against once at each fb), as a fraction of
        // I_fs T over two. The bench read it with the toggle on the fb edge and 100 ns after it
        // alike, so it is taken at the new fb, whatever the edge.
        if (toggled) begin
            x_now = x_dc + sine_amp * $sin(2.0 * PI * sine_hz * t_start);
            y_now = y_dc - sine_amp * $sin(2.0 * PI * sine_hz * t_start);
            sum_now = x_now + y_now;
            q_fs = sum_now / r_unit * T;
            x[0] += (q_mid + q_slope * x[1]) / c1;
            x[0] += (e_chop - e_edge) / 2.0 * q_fs * network_current(new_state, x_now, y_now)
                    / network_current({gain_four, REFERENCE}, sum_now / 2.0, sum_now / 2.0) / c1;
        end

        for (int j = 0; j < STEPS; j++) begin
            // Evaluate the sensor at the step's middle; the ripple rides on X
            t = t_start + (j + 0.5) * H;
            x_now = x_dc;
            y_now = y_dc;
            if (sine_amp != 0.0) begin
                swing = sine_amp * $sin(2.0 * PI * sine_hz * t);
                x_now += swing;
                y_now -= swing;
            end
            if (ripple != 0.0) x_now += ripple * $sin(2.0 * PI * RIPPLE_HZ * t);
            sum_now = x_now + y_now;

            // Add what each OTA's gain lost at its present swing
            ve = ve_chop + x[1] / a1 - swing_error(1'b0, x[1]);
            ve2 = x[3] / a2 - swing_error(1'b1, x[3]);

            // Draw the noise
            i_noise = 0.0;
            if (sigma_ota > 0.0) ve += sigma_ota * gauss();
            if (sigma_res[gain_four] > 0.0) i_noise = sigma_res[gain_four] * gauss();

            // Step, splitting the step in which the fb edge reaches the switches
            if (j < step_drv) begin
                step(old_state, WHOLE, network_current(old_state, x_now, y_now) + i_noise, ve, -dac_gain * sum_now * taps_last, ve2);
            end else if (j > step_drv) begin
                step(new_state, WHOLE, network_current(new_state, x_now, y_now) + i_noise, ve, -dac_gain * sum_now * taps, ve2);
            end else begin
                step(old_state, BEFORE, network_current(old_state, x_now, y_now) + i_noise, ve, -dac_gain * sum_now * taps_last, ve2);
                if (edges > 0.0) begin
                    q_fs = sum_now / r_unit * T;
                    x[0] += edges * (e_edge / 2.0) * q_fs / c1;
                end
                step(new_state, AFTER, network_current(new_state, x_now, y_now) + i_noise, ve, -dac_gain * sum_now * taps, ve2);
            end
        end

        peak = (x[1] < 0.0) ? -x[1] : x[1];
        if (peak > v1_peak) v1_peak = peak;
        peak = (x[3] < 0.0) ? -x[3] : x[3];
        if (peak > v2_peak) v2_peak = peak;
    endtask

    always @(posedge clk20) begin
        if (!ready) set_up();

        // Integrate the tick that just ended, or hold the reset
        if (t_last >= 0.0) begin
            if ($realtime - t_last > 50.001 || $realtime - t_last < 49.999)
                $fatal(1, "loop_model: clk20 ticks must be 50 ns, found %0.3f ns", $realtime - t_last);
            if (rst_int) begin
                for (int i = 0; i < 4; i++) x[i] = 0.0;
                for (int k = 1; k <= 4; k++) history[k] = fb;
                filled = -1;
                tap2 = fb;
                tap2_on = !twotap;
                taps = 0.0;
                v1_peak = 0.0;
                v2_peak = 0.0;
            end else begin
                advance(t_last * 1e-9);
            end
        end

        t_last = $realtime;
        fb_last = fb;
        gain_last = gain_four;
        chop_last = chop;
        tap2_last = tap2;
        tap2_on_last = tap2_on;
        taps_last = taps;
        tick++;
    end

    // ---- Comparator ------------------------------------------------------------------------

    initial cmp = 1'b0;

    always @(posedge clk_cmp) begin
        tick = 0;
        cmp <= #(cmp_delay * 1e9) (x[3] + cmp_offset > 0.0);
    end

endmodule
