// otp_model: real-number model of Otptrim's read path (a column of the core: cell, clamp,
// reference, sense amplifier and output latch, all 16 columns alike), for Icarus
// (iverilog -g2012). Not for synthesis. It reads like its equations; each says where it comes
// from. The parameters come from the block simulations of bench model (benches/model.tcl),
// which writes them as a file: tests/cases/model_tt.params is the one of the typical corner.
//
// A read, on the model's own input edges (doc/sequencer.md):
//   wlen rise (E1)  the word line of a_q rises t_wl later; the cell starts to conduct
//   pre_n rise (E2) the latch nodes are released and integrate the two currents
//   sae rise (E3)   the integration stops; the latch resolves from what it integrated
//   lat rise (E4)   the output latch opens; lat fall (E6) it holds
// The control lines reach the column t_ctl after the model's inputs (the drivers).
//
// Cell current, the clamp holding the bit line at V_BL (README, reading principle):
//   I_cell = V_BL(I_cell) / (R_on + R_cell)
// refined where the transistors show it (DC operating points of the column, bench model):
// V_BL is the clamp's source follower, whose V_GS grows with the current it carries: by s_bl
// (n * kT/q) per e-fold in weak inversion, faster in moderate inversion (EKV interpolation,
// specific current i_bl):
//   V_BL(I) = v_bl0 - 2 * s_bl * ln(exp(sqrt(I / i_bl)) - 1)
// and the cell current settles after the word line rises, as the bit line moves from its parked
// level to V_BL through the cell (the clamp's current of a 5 MOhm read in bench model's
// transient, 28 % under its DC value at the release):
//   I(t) = I_cell * (1 - f_bl * exp(-(t - t_wl) / tau_bl)),  tau_bl = c_bl * (R_on + R_cell)
// Reference current at the sense amplifier (otp_refgen's replica of the same path):
//   I_ref = V_BL(I_ref) / (R_on + R_ref);  k_n * I_ref (rsel 0), k_v * I_ref (rsel 1)
// Latch nodes: over the release (pre_n rise to sae rise) the differential of the two nodes is
//   dV = dQ / C,   dQ = Q_cell - k * I_ref * t_rel,   Q_cell = integral of I(t) over the release
// with C the nodes' differential capacitance in the range (the verify range adds its
// capacitors), and at most dv_max (dv_max_n, dv_max_v: the falling node runs down to the
// clamp's drain level, bench model's 5 kOhm reads). C depends on which node falls: the
// transistors' charge over dV at SAE, integrated from the clamps' currents, was 10.8-10.9 fF for
// 300 kOhm and 500 kOhm "1" reads and 17.6-18.9 fF for 5 MOhm and 20 MOhm "0" reads (ff,
// normal range), so the model takes c_n1, c_v1 for dQ > 0 (the cell's node falls) and c_n0,
// c_v0 for dQ < 0 (the reference's); the trip, dQ = 0, does not depend on them.
// The latch resolves (its nodes' differential reaches vdd/2) at
//   t_dec = t_sae + t0 + tau * ln((vdd / 2) / |dV|)       (t0_n, tau_n; t0_v, tau_v)
// a regenerative latch's exponential growth from dV, with a fixed part t0 for the SAE edge
// and the tail's turn-on; a differential past vdd/2 at SAE has decided at SAE (the
// transistors' definition of the decision). A "1" (dV > 0) is the low-resistance read.
// Output latch (DOUT): opens at lat rise, holds from lat fall. A decision reached while lat is
// high reaches dout t_out after it (t_out1 rising, t_out0 falling); one reached before lat rises
// reaches dout t_out after lat's rise. A latch that has not resolved when lat falls leaves dout
// unknown (X). A read with wlen, csel or pre_n low changes nothing. park takes no part: the
// bit line's parked level is in the settling law (f_bl, c_bl), measured on reads that start
// from it.
//
// Parameter file (plusarg +otp_params=PATH): one "name = value" a line, '#' starts a comment,
// SI units (volts, ohms, farads, seconds). Every name below must be there once; a missing file,
// a missing, unknown or repeated name, or a garbled line stops the simulation with $fatal.
// Cells: r_ox[16*word + column] in ohms; load_cells(path) reads 256 numbers, one a line, '#'
// comments allowed; set_cell(word, column, ohms). Unset cells are 1 GOhm (unprogrammed).
`timescale 1ns/1ps
module otp_model (
    input  logic [3:0]  a_q,     // word address (the core's A0..A3)
    input  logic        wlen, park, csel, pre_n, sae, lat, rsel,
    output logic [15:0] dout
);
    localparam int NPAR = 25;
    // The parameters' names, in the order of p[].
    function automatic string pname(input int i);
        case (i)
            0: return "vdd";      1: return "v_bl0";    2: return "s_bl";     3: return "i_bl";
            4: return "r_on";     5: return "r_ref";    6: return "k_n";      7: return "k_v";
            8: return "f_bl";     9: return "c_bl";    10: return "c_n1";    11: return "c_n0";
           12: return "c_v1";    13: return "c_v0";    14: return "dv_max_n"; 15: return "dv_max_v";
           16: return "t0_n";    17: return "tau_n";   18: return "t0_v";    19: return "tau_v";
           20: return "t_out1";  21: return "t_out0";  22: return "t_wl";    23: return "t_ctl";
           24: return "r_unset";
            default: return "";
        endcase
    endfunction
    real p [0:NPAR-1];

    real r_ox [0:255];

    // Read state, visible to benches (hierarchical names): the last read's figures.
    real    t_wlr, t_pre, t_sae, t_latr, t_latf;  // edges at the column, ns
    real    i_cell [0:15];                        // DC cell currents of the read, A
    real    i_refk;                               // k * I_ref of the read, A
    real    dv [0:15];                            // latch differential at SAE, V
    real    t_dec [0:15];                         // decision times, ns (absolute)
    integer word;
    integer read_id = 0;                          // counts the reads (word-line rises)
    logic   range_v;                              // 1: verify
    logic   armed;                                // a read is under way (wlen, csel up)
    logic   released;                             // pre_n rose in this read
    logic   decided;                              // the latch has run (sae rose released)
    logic   [15:0] value;                         // the latch's decisions

    function automatic real par(input string name);
        for (int i = 0; i < NPAR; i++)
            if (pname(i) == name) return p[i];
        $fatal(1, "otp_model: no parameter %s", name);
        return 0.0;
    endfunction

    // A time parameter (seconds in the file) in the model's unit, ns.
    function automatic real ns(input string name);
        return par(name) * 1.0e9;
    endfunction

    // ---- parameter file ----
    function automatic bit blank(input byte ch);   // space, tab, line feed, carriage return
        return ch == 8'd32 || ch == 8'd9 || ch == 8'd10 || ch == 8'd13;
    endfunction

    function automatic string trim(input string s);
        int a, b;
        a = 0;
        b = s.len() - 1;
        while (a <= b && blank(s[a]))
            a++;
        while (b >= a && blank(s[b]))
            b--;
        if (a > b) return "";
        return s.substr(a, b);
    endfunction

    // A plain decimal number: sign, digits, point, exponent; nothing else.
    function automatic bit is_number(input string s);
        int i, n, digits;
        n = s.len();
        i = 0;
        digits = 0;
        if (n == 0) return 0;
        if (s[i] == "+" || s[i] == "-") i++;
        while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
        if (i < n && s[i] == ".") begin
            i++;
            while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < n && (s[i] == "e" || s[i] == "E")) begin
            i++;
            if (i < n && (s[i] == "+" || s[i] == "-")) i++;
            digits = 0;
            while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
            if (digits == 0) return 0;
        end
        return i == n;
    endfunction

    task automatic load_params(input string path);
        int fd, lineno, eq, hash, k, found;
        string line, name, value;
        bit seen [0:NPAR-1];
        foreach (seen[i]) seen[i] = 0;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "otp_model: parameter file %s not found or not readable", path);
        lineno = 0;
        while ($fgets(line, fd)) begin
            lineno++;
            hash = -1;
            for (int i = 0; i < line.len(); i++)
                if (hash < 0 && line[i] == "#") hash = i;
            if (hash == 0) line = "";
            else if (hash > 0) line = line.substr(0, hash - 1);
            line = trim(line);
            if (line.len() == 0) continue;
            eq = -1;
            for (int i = 0; i < line.len(); i++)
                if (eq < 0 && line[i] == "=") eq = i;
            if (eq <= 0 || eq == line.len() - 1)
                $fatal(1, "otp_model: %s line %0d: not 'name = value': %s", path, lineno, line);
            name = trim(line.substr(0, eq - 1));
            value = trim(line.substr(eq + 1, line.len() - 1));
            if (!is_number(value))
                $fatal(1, "otp_model: %s line %0d: '%s' is not a number", path, lineno, value);
            found = -1;
            for (k = 0; k < NPAR; k++)
                if (pname(k) == name) found = k;
            if (found < 0)
                $fatal(1, "otp_model: %s line %0d: unknown parameter '%s'", path, lineno, name);
            if (seen[found])
                $fatal(1, "otp_model: %s line %0d: parameter '%s' given twice", path, lineno, name);
            seen[found] = 1;
            p[found] = value.atoreal();
        end
        $fclose(fd);
        for (k = 0; k < NPAR; k++)
            if (!seen[k]) $fatal(1, "otp_model: %s: parameter '%s' missing", path, pname(k));
    endtask

    // ---- cells ----
    task automatic set_cell(input int w, input int col, input real ohms);
        if (w < 0 || w > 15 || col < 0 || col > 15 || !(ohms > 0.0))
            $fatal(1, "otp_model: set_cell(%0d, %0d, %g): no such cell or not a resistance", w, col, ohms);
        r_ox[16 * w + col] = ohms;
    endtask

    task automatic load_cells(input string path);
        int fd, lineno, n, hash;
        string line;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "otp_model: cell file %s not found or not readable", path);
        lineno = 0;
        n = 0;
        while ($fgets(line, fd)) begin
            lineno++;
            hash = -1;
            for (int i = 0; i < line.len(); i++)
                if (hash < 0 && line[i] == "#") hash = i;
            if (hash == 0) line = "";
            else if (hash > 0) line = line.substr(0, hash - 1);
            line = trim(line);
            if (line.len() == 0) continue;
            if (!is_number(line) || !(line.atoreal() > 0.0))
                $fatal(1, "otp_model: %s line %0d: '%s' is not a resistance in ohms", path, lineno, line);
            if (n >= 256) $fatal(1, "otp_model: %s line %0d: more than 256 cells", path, lineno);
            r_ox[n] = line.atoreal();
            n++;
        end
        $fclose(fd);
        if (n != 256) $fatal(1, "otp_model: %s holds %0d cells, not 256", path, n);
    endtask

    // ---- equations ----
    // V_BL at the clamp's current I: the follower's V_GS in the EKV interpolation, weak to
    // strong inversion, u = sqrt(I / i_bl):
    //   V_BL(I) = v_bl0 - 2 s_bl ln(exp(u) - 1)     (-> v_bl0 - s_bl ln(I / i_bl) in weak inversion)
    function automatic real v_bl(input real i);
        real u;
        u = $sqrt(i / par("i_bl"));
        return par("v_bl0") - 2.0 * par("s_bl") * (u + $ln(1.0 - $exp(-u)));
    endfunction

    // dV_BL/dI, negative.
    function automatic real dv_bl(input real i);
        real u;
        u = $sqrt(i / par("i_bl"));
        return -2.0 * par("s_bl") / (1.0 - $exp(-u)) / (2.0 * $sqrt(i * par("i_bl")));
    endfunction

    // I = V_BL(I) / R: the current through R (ohms, the whole path) with the clamp holding V_BL;
    // Newton's method on g(I) = I * R - V_BL(I), which rises with I.
    function automatic real i_path(input real r);
        real i, g, dg;
        i = 0.3 / r;
        for (int n = 0; n < 100; n++) begin
            g = i * r - v_bl(i);
            dg = r - dv_bl(i);
            if (i - g / dg <= 0.0) i = i / 10.0;
            else i = i - g / dg;
        end
        return i;
    endfunction

    // Charge of the settling cell current over [a, b] (ns after the word line), in A*ns.
    function automatic real q_cell(input real i_dc, input real r_path, input real a, input real b);
        real tau;
        tau = par("c_bl") * r_path * 1.0e9;
        return i_dc * ((b - a) - par("f_bl") * tau * ($exp(-a / tau) - $exp(-b / tau)));
    endfunction

    // ---- the read ----
    initial begin
        string path;
        dout = 16'hxxxx;
        armed = 0;
        released = 0;
        decided = 0;
        value = 16'hxxxx;
        if (!$value$plusargs("otp_params=%s", path))
            $fatal(1, "otp_model: no parameter file (plusarg +otp_params=PATH)");
        load_params(path);
        foreach (r_ox[i]) r_ox[i] = par("r_unset");
    end

    // Word line up: the read is armed with the address and range of this edge.
    always @(posedge wlen) begin
        armed = csel;
        released = 0;
        decided = 0;
        word = a_q;
        t_wlr = $realtime + ns("t_wl");
        read_id++;
    end
    always @(negedge wlen) armed = 0;
    always @(negedge csel) armed = 0;

    always @(posedge pre_n) begin
        if (armed) begin
            released = 1;
            t_pre = $realtime + ns("t_ctl");
        end
    end
    always @(negedge pre_n) released = 0;

    // SAE: the integration ends; every column's latch decides.
    always @(posedge sae) begin
        real k, c1, c0, dq, dvmax, t0, tau, rp, trel, ir;
        if (armed && released && wlen && csel && pre_n) begin
            t_sae = $realtime + ns("t_ctl");
            range_v = rsel;
            k = rsel ? par("k_v") : par("k_n");
            c1 = rsel ? par("c_v1") : par("c_n1");
            c0 = rsel ? par("c_v0") : par("c_n0");
            dvmax = rsel ? par("dv_max_v") : par("dv_max_n");
            t0 = rsel ? ns("t0_v") : ns("t0_n");
            tau = rsel ? ns("tau_v") : ns("tau_n");
            trel = t_sae - t_pre;
            ir = i_path(par("r_on") + par("r_ref"));
            i_refk = k * ir;
            for (int col = 0; col < 16; col++) begin
                rp = par("r_on") + r_ox[16 * word + col];
                i_cell[col] = i_path(rp);
                // dV = dQ / C, at most dv_max either way (dQ in A*ns: A*ns/F = V*1e-9)
                dq = q_cell(i_cell[col], rp, t_pre - t_wlr, t_sae - t_wlr) - i_refk * trel;
                dv[col] = dq * 1.0e-9 / (dq > 0.0 ? c1 : c0);
                if (dv[col] > dvmax) dv[col] = dvmax;
                if (dv[col] < -dvmax) dv[col] = -dvmax;
                if (dv[col] == 0.0)
                    t_dec[col] = 1.0e30;        // no differential: never resolves
                else if ((dv[col] > 0.0 ? dv[col] : -dv[col]) >= par("vdd") / 2.0)
                    t_dec[col] = t_sae;         // past vdd/2 already: decided at SAE
                else
                    t_dec[col] = t_sae + t0 + tau * $ln((par("vdd") / 2.0) / (dv[col] > 0.0 ? dv[col] : -dv[col]));
                if (t_dec[col] < t_sae) t_dec[col] = t_sae;
                value[col] = dv[col] > 0.0;
            end
            decided = 1;
        end
    end

    // Output latch: transparent from lat rise to lat fall; one process a column.
    for (genvar g = 0; g < 16; g++) begin : col_out
        always @(posedge lat) begin
            real t;
            integer id;
            if (decided) begin
                t_latr = $realtime + ns("t_ctl");
                t = (t_dec[g] > t_latr ? t_dec[g] : t_latr) + (value[g] ? ns("t_out1") : ns("t_out0"));
                id = read_id;
                #(t - $realtime);
                if (id == read_id) dout[g] = value[g];
            end
        end
    end
    always @(negedge lat) begin
        if (decided) begin
            t_latf = $realtime + ns("t_ctl");
            for (int col = 0; col < 16; col++)
                if (t_dec[col] >= t_latf) begin   // not resolved before the hold
                    value[col] = 1'bx;
                    dout[col] = 1'bx;
                end
            decided = 0;
        end
    end
endmodule
