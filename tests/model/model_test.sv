// Tests of the model's read (rtl/otp_model.sv) on tests/cases/model_hand.params, whose figures
// are worked by hand in its header; run by tests/model/run.tcl, which reads the lines
// "PASS name: ..." and "FAIL name: ...". +late: the file's tau_n is 5 ns (the run's copy), for
// the decisions that land while LAT is high or after it falls.
`timescale 1ns/1ps
module model_test;
    logic [3:0]  a_q = 0;
    logic        wlen = 0, park = 1, csel = 1, pre_n = 0, sae = 0, lat = 0, rsel = 0;
    logic [15:0] dout;

    otp_model dut (.*);

    real t_change [0:15];
    for (genvar g = 0; g < 16; g++) begin : watch
        always @(dout[g]) t_change[g] = $realtime;
    end

    // A read from E0 = now, edges on the 10 ns grid: E1 wlen, E2 pre_n, E3 sae, E4..E6 lat, E7.
    // skip: 1 leaves wlen low, 2 csel low, 3 pre_n low.
    task automatic read(input int w, input bit v, input int skip);
        real e0;
        e0 = $realtime;
        a_q = w[3:0];
        rsel = v;
        if (skip == 2) csel = 0;
        #10 if (skip != 1) wlen = 1; park = 0;
        #10 if (skip != 3) pre_n = 1;
        #10 sae = 1;
        #10 lat = 1;
        #20 lat = 0;
        #10 wlen = 0; sae = 0; pre_n = 0; park = 1;
        #(e0 + 100 - $realtime);
        csel = 1;
    endtask

    function automatic void check(input string name, input bit ok, input string detail);
        if (ok) $display("PASS %s: %s", name, detail);
        else    $display("FAIL %s: %s", name, detail);
    endfunction

    function automatic bit near(input real a, input real b, input real tol);
        return (a - b) <= tol && (b - a) <= tol;
    endfunction

    initial begin
        real e0;
        string s;
        #1;
        if ($test$plusargs("late")) begin
            // tau_n = 5 ns: 580 kOhm decides at 0.2 + 5 ln(0.9 / 0.3125) = 5.4890 ns after
            // SAE, before LAT opens (10 ns): DOUT at LAT + t_out1 = 40 + 0.5 ns after E0.
            // 1.5 MOhm: I = 0.3 / 1.52M = 0.197368 uA, dV = 0.0098684 V,
            // t_dec = 0.2 + 5 ln(0.9 / 0.0098684) = 22.7653 ns after SAE (52.7653 after E0):
            // LAT is high (40-60 ns), so DOUT follows 0.5 ns later, 53.2653 ns after E0.
            // 1.58 MOhm (the trip, dV = 0): never resolves: DOUT unknown from LAT's fall, after
            // a first read of word 1 (5 kOhm in that column) that set it to 1.
            for (int c = 0; c < 16; c++) dut.set_cell(0, c, 1e9);
            dut.set_cell(1, 2, 5e3);
            read(1, 0, 0);
            dut.set_cell(0, 0, 580e3);
            dut.set_cell(0, 1, 1.5e6);
            dut.set_cell(0, 2, 1.58e6);
            e0 = $realtime;
            read(0, 0, 0);
            check("late_early_decision", dout[0] === 1'b1 && near(t_change[0] - e0, 40.5, 1e-3),
                  $sformatf("dout[0] %b at %.4f ns after E0 (40.5 by hand)", dout[0], t_change[0] - e0));
            check("late_decision_while_lat", dout[1] === 1'b1 && near(t_change[1] - e0, 53.2653, 2e-3),
                  $sformatf("dout[1] %b at %.4f ns after E0 (53.2653 by hand)", dout[1], t_change[1] - e0));
            check("late_unresolved_x", dout[2] === 1'bx && near(t_change[2] - e0, 60.0, 1e-3),
                  $sformatf("dout[2] %b from %.4f ns after E0 (x from 60, LAT's fall)", dout[2], t_change[2] - e0));
            check("late_zero_still_zero", dout[3] === 1'b0,
                  $sformatf("dout[3] %b (1 GOhm)", dout[3]));
            $finish;
        end

        check("x_before_first_read", dout === 16'hxxxx, $sformatf("dout %h", dout));

        // Word 3: columns alternately 580 kOhm ("1") and 1 GOhm ("0"); word 5 the complement.
        for (int c = 0; c < 16; c++) begin
            dut.set_cell(3, c, (c % 2 == 0) ? 580e3 : 1e9);
            dut.set_cell(5, c, (c % 2 == 0) ? 1e9 : 580e3);
        end
        e0 = $realtime;
        read(3, 0, 0);
        check("read_word3", dout === 16'h5555, $sformatf("dout %h, 5555 expected", dout));
        check("decision_580k", near(dut.t_dec[0] - dut.t_sae, 0.30578, 1e-4),
              $sformatf("%.5f ns after SAE, 0.30578 by hand", dut.t_dec[0] - dut.t_sae));
        check("decision_1g", near(dut.t_dec[1] - dut.t_sae, 0.42634, 1e-4),
              $sformatf("%.5f ns after SAE, 0.42634 by hand", dut.t_dec[1] - dut.t_sae));
        check("dv_580k_1g_sign", near(dut.dv[0], 0.3125, 1e-5) && near(dut.dv[1], -0.093600, 1e-5),
              $sformatf("dV %.5f and %.5f V, +0.3125 (c_n1) and -0.093600 (c_n0) by hand", dut.dv[0], dut.dv[1]));
        check("dout_at_lat_plus_tout1", near(t_change[0] - e0, 40.5, 1e-3),
              $sformatf("column 0 rose %.4f ns after E0, 40.5 by hand (LAT at E4 + t_out1)", t_change[0] - e0));

        e0 = $realtime;
        read(5, 0, 0);
        check("read_word5", dout === 16'haaaa, $sformatf("dout %h, aaaa expected", dout));
        check("dout_at_lat_plus_tout0", near(t_change[0] - e0, 40.7, 1e-3),
              $sformatf("column 0 fell %.4f ns after E0, 40.7 by hand (LAT at E4 + t_out0)", t_change[0] - e0));

        // Reads that do nothing: word line low, column select low, latch never released.
        read(3, 0, 1);
        check("no_wlen_no_change", dout === 16'haaaa, $sformatf("dout %h after a read with wlen low", dout));
        read(3, 0, 2);
        check("no_csel_no_change", dout === 16'haaaa, $sformatf("dout %h after a read with csel low", dout));
        read(3, 0, 3);
        check("no_pre_n_no_change", dout === 16'haaaa, $sformatf("dout %h after a read with pre_n low", dout));

        // Verify range: 60 kOhm (I = 3.75 uA > 3 uA) reads 1, 100 kOhm (2.5 uA) reads 0; the
        // normal range reads both 1: the range is rsel's.
        dut.set_cell(7, 0, 60e3);
        dut.set_cell(7, 1, 100e3);
        read(7, 1, 0);
        check("verify_60k_100k", dout[1:0] === 2'b01, $sformatf("dout[1:0] %b, 01 expected", dout[1:0]));
        // dV of 60 kOhm in verify: (3.75 - 3) uA * 10 ns / 50 fF (c_v1) = 0.15 V; of 100 kOhm
        // (2.5 - 3) uA * 10 ns / 40 fF (c_v0) = -0.125 V.
        check("verify_dv", near(dut.dv[0], 0.15, 1e-5) && near(dut.dv[1], -0.125, 1e-5),
              $sformatf("dV %.5f and %.5f V, 0.15 and -0.125 by hand", dut.dv[0], dut.dv[1]));
        read(7, 0, 0);
        check("normal_60k_100k", dout[1:0] === 2'b11, $sformatf("dout[1:0] %b, 11 expected", dout[1:0]));

        // dv_max: 5 kOhm in normal, (12 - 0.1875) uA * 10 ns / 10 fF = 11.8 V, held at 1.5 V.
        dut.set_cell(8, 0, 5e3);
        read(8, 0, 0);
        check("dv_max_n", near(dut.dv[0], 1.5, 1e-9), $sformatf("dV %.5f V, 1.5 (dv_max_n)", dut.dv[0]));
        // past vdd/2 = 0.9 V at SAE: decided at SAE.
        check("decision_saturated", near(dut.t_dec[0] - dut.t_sae, 0.0, 1e-9),
              $sformatf("%.5f ns after SAE, 0 (dV past vdd/2)", dut.t_dec[0] - dut.t_sae));

        // Cells from a file: load_cells.
        if (!$value$plusargs("cells=%s", s)) begin
            check("load_cells", 0, "no +cells=PATH");
        end else begin
            dut.load_cells(s);
            check("load_cells", near(dut.r_ox[0], 5e3, 1e-6) && near(dut.r_ox[17], 580e3, 1e-3)
                  && near(dut.r_ox[255], 1e9, 1.0),
                  $sformatf("r_ox[0] %g, r_ox[17] %g, r_ox[255] %g", dut.r_ox[0], dut.r_ox[17], dut.r_ox[255]));
        end
        $finish;
    end
endmodule
