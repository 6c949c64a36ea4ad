// model_tb: bench model's driver of the real-number model (rtl/otp_model.sv), in Icarus.
// benches/model.tcl compiles it with the model and runs it with +otp_params=PATH; it drives the
// model's inputs at the edges of the column fixture (benches/column.inc: 100 MHz, a read from
// E0 every 100 ns, each edge at its source's 50 % point) and prints, as "name = number":
//   t_access_model_ns        read 2 of the pair below: word line (wlen + t_wl) to DOUT
//   t_decide_500k_model_ns   read 2 (500 kOhm, normal): SAE at the column to the decision
//   t_decide_1g_model_ns     read 1 (1 GOhm, normal, right before): the same
//   r_trip_normal_model_kohm, r_trip_verify_model_kohm
//                            the resistance at which a read flips, by bisection on ln(R)
//                            (300 kOhm-20 MOhm normal, 20 kOhm-1 MOhm verify) to 0.05 %
// With +sweep it prints instead one line a read, "sweep RANGE R_OHMS ACCESS_NS DECIDE_NS"
// (nan where DOUT is unknown), at 5 kOhm to 1 GOhm, each read after one of the other value.
`timescale 1ns/1ps
module model_tb;
    logic [3:0]  a_q = 0;
    logic        wlen = 0, park = 1, csel = 1, pre_n = 0, sae = 0, lat = 0, rsel = 0;
    logic [15:0] dout;

    otp_model dut (.*);

    localparam real TCK = 10.0, TR = 0.2;

    real t_dout_change;
    always @(dout[0]) t_dout_change = $realtime;

    // One read of word w in range v from E0 = now: the sequencer's edges E1..E7, each at its
    // source's 50 % point (E + tr/2), then the rest of the 100 ns.
    task automatic read(input int w, input bit v);
        real e0;
        e0 = $realtime;
        a_q = w[3:0];
        rsel = v;
        #(TCK + TR / 2) wlen = 1; park = 0;
        #(TCK) pre_n = 1;
        #(TCK) sae = 1;
        #(TCK) lat = 1;
        #(2 * TCK) lat = 0;
        #(TCK) wlen = 0; sae = 0; pre_n = 0; park = 1;
        #(e0 + 10 * TCK - $realtime);
    endtask

    // The resistance at which cell (0, 0) flips in range v, between lo ("1") and hi ("0").
    task automatic trip(input bit v, input real lo_in, input real hi_in, output real r);
        real lo, hi, mid;
        lo = lo_in;
        hi = hi_in;
        dut.set_cell(0, 0, lo);
        read(0, v);
        if (dut.value[0] !== 1'b1) $fatal(1, "model_tb: %g ohms reads %b in range %0d, not 1", lo, dut.value[0], v);
        dut.set_cell(0, 0, hi);
        read(0, v);
        if (dut.value[0] !== 1'b0) $fatal(1, "model_tb: %g ohms reads %b in range %0d, not 0", hi, dut.value[0], v);
        while (hi / lo > 1.0005) begin
            mid = $sqrt(lo * hi);
            dut.set_cell(0, 0, mid);
            read(0, v);
            if (dut.value[0] === 1'b1) lo = mid;
            else if (dut.value[0] === 1'b0) hi = mid;
            else $fatal(1, "model_tb: %g ohms reads %b", mid, dut.value[0]);
        end
        r = $sqrt(lo * hi);
    endtask

    // A read of r ohms in range v after one of the other value; access and decision, ns.
    task automatic point(input bit v, input real r, output real acc, output real dec, output bit ok);
        real rprev;
        bit one;
        dut.set_cell(0, 0, r);
        read(0, v);
        one = dut.value[0] === 1'b1;
        rprev = one ? 1.0e9 : 5.0e3;
        dut.set_cell(1, 0, rprev);
        read(1, v);
        read(0, v);
        dec = dut.t_dec[0] - dut.t_sae;
        ok = (dout[0] === 1'b0 || dout[0] === 1'b1) && t_dout_change > dut.t_wlr;
        acc = t_dout_change - dut.t_wlr;
    endtask

    initial begin
        real t_wl2, acc, dec, r, rs [0:13];
        bit ok;
        #20;    // E0 of read 1, as in the fixture
        if ($test$plusargs("sweep")) begin
            rs = '{5e3, 10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6, 5e6, 10e6, 100e6, 500e6, 1e9};
            for (int v = 0; v < 2; v++)
                for (int i = 0; i < 14; i++) begin
                    point(v[0], rs[i], acc, dec, ok);
                    if (ok) $display("sweep %s %g %.4f %.4f", v ? "verify" : "normal", rs[i], acc, dec);
                    else    $display("sweep %s %g nan %.4f", v ? "verify" : "normal", rs[i], dec);
                end
            $finish;
        end
        // Read 1: 1 GOhm (word 1), read 2: 500 kOhm (word 0), both normal: DOUT toggles.
        dut.set_cell(1, 0, 1.0e9);
        dut.set_cell(0, 0, 500.0e3);
        read(1, 0);
        if (dout[0] !== 1'b0) $fatal(1, "model_tb: the 1 GOhm read gave DOUT %b", dout[0]);
        $display("t_decide_1g_model_ns = %.6g", dut.t_dec[0] - dut.t_sae);
        read(0, 0);
        if (dout[0] !== 1'b1) $fatal(1, "model_tb: the 500 kOhm read gave DOUT %b", dout[0]);
        $display("t_decide_500k_model_ns = %.6g", dut.t_dec[0] - dut.t_sae);
        $display("t_access_model_ns = %.6g", t_dout_change - dut.t_wlr);
        $display("dv_500k_model_v = %.6g", dut.dv[0]);
        // Brackets wide enough for a reference off by a factor of 3 either way (the planted
        // fold fault moves the verify trip to about 30 kOhm).
        trip(0, 50.0e3, 100.0e6, r);
        $display("r_trip_normal_model_kohm = %.6g", r / 1.0e3);
        trip(1, 5.0e3, 2.0e6, r);
        $display("r_trip_verify_model_kohm = %.6g", r / 1.0e3);
        $finish;
    end
endmodule
