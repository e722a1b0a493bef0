`timescale 1ns/1ps

module cal_ctrl_tb;

    localparam real CLOCK_PERIOD = 500.0;
    localparam int TIMEOUT = 256;
    localparam int TAIL = 40;
    localparam int BIT = 15;
    localparam int CHECK = 6;
    localparam int SEARCH_START = TAIL;
    localparam int CHECK_START = TAIL + 5 * BIT;
    localparam int DONE_START = CHECK_START + 3 * CHECK;
    localparam int MAX_MESSAGES = 30;

    // core parameters, typical, at 27 C
    localparam real GAIN = 3.75;
    localparam real RATIO = 8.0;
    localparam real LSB = 5e-4;
    localparam real BALANCE = 16.0;
    localparam real VBE0 = 0.66;
    localparam real VG = 1.16;
    localparam real XTI = 3.0;
    localparam real TNOM = 300.15;
    localparam real TEMP = 300.15;
    localparam real VT = 1.380649e-23 * TEMP / 1.602176634e-19;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic rdy = 1'b0;
    logic cmp = 1'b0;
    logic [4:0] trim;
    logic half, swap, az, strobe, pre_en, done, error;

    int failures = 0;
    int messages = 0;
    int calibrations = 0;
    int rail_low = 0;
    int rail_high = 0;
    real max_residual = 0.0;
    real lsb_difference = 0.0;

    cal_ctrl dut (
        .clk(clk), .rst_n(rst_n), .rdy(rdy), .cmp(cmp),
        .trim(trim), .half(half), .swap(swap), .az(az), .strobe(strobe),
        .pre_en(pre_en), .done(done), .error(error)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // core model
    // units counts the DAC units on side a, half unit included; mismatch is
    // the excess current of side a in LSB, so the ideal code is 16 - mismatch
    real mismatch = 0.0;
    real held = 0.0;

    function automatic real core_vbg(input real units, input logic state_b, input real mismatch_lsb);
        real side_a, side_b, k, dv, vbe2;
        side_a = 1.0 + LSB * mismatch_lsb + LSB * units;
        side_b = 1.0 + LSB * BALANCE;
        k = state_b ? side_b / side_a : side_a / side_b;
        dv = VT * $ln(RATIO / k);
        vbe2 = VG - (VG - VBE0) * TEMP / TNOM - XTI * VT * $ln(TEMP / TNOM)
               + VT * $ln(($ln(RATIO / k) / k) / $ln(RATIO));
        return vbe2 + GAIN * dv * (1.0 + 1.0 / k);
    endfunction

    function automatic real units_on();
        return $itor(trim) + (half === 1'b1 ? 0.5 : 0.0);
    endfunction

    function automatic real vbg_now();
        return core_vbg(units_on(), swap, mismatch);
    endfunction

    // comparator model
    // the preamplifier holds vbg(A) when az falls; the latch resolves a
    // little after strobe rises and gives 1 when vbg(B) is below the held level
    always @(negedge az) held = vbg_now();

    always @(posedge strobe) begin
        #20;
        cmp = vbg_now() < held;
    end

    // checking helpers
    task automatic fail(input string what);
        failures++;
        if (messages < MAX_MESSAGES)
            $display("FAIL at %0t: %s", $time, what);
        messages++;
    endtask

    function automatic int unknown_bits();
        logic [11:0] outputs;
        int count;
        outputs = {trim, half, swap, az, strobe, pre_en, done, error};
        count = 0;
        for (int i = 0; i < 12; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic expect_outputs(input string phase, input logic [4:0] code,
                                  input logic exp_half, input logic exp_swap,
                                  input logic exp_az, input logic exp_strobe,
                                  input logic exp_pre_en, input logic exp_done);
        int unknown;
        unknown = unknown_bits();
        if (unknown != 0)
            fail($sformatf("%s: %0d unknown outputs", phase, unknown));
        else if (trim !== code || half !== exp_half || swap !== exp_swap || az !== exp_az
                 || strobe !== exp_strobe || pre_en !== exp_pre_en || done !== exp_done)
            fail($sformatf("%s: trim %0d half %b swap %b az %b strobe %b pre_en %b done %b, expected %0d %b %b %b %b %b %b",
                           phase, trim, half, swap, az, strobe, pre_en, done,
                           code, exp_half, exp_swap, exp_az, exp_strobe, exp_pre_en, exp_done));
    endtask

    task automatic expect_reset_state(input string phase);
        expect_outputs(phase, 5'd16, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0);
        if (error !== 1'b0)
            fail($sformatf("%s: error %b in reset", phase, error));
    endtask

    // reset is asserted between clock edges and checked before the next one,
    // which shows that the assertion is asynchronous
    task automatic apply_reset(input string phase, input logic rdy_during_reset);
        @(negedge clk);
        #37;
        rst_n = 1'b0;
        rdy = rdy_during_reset;
        #5;
        expect_reset_state(phase);
        repeat (3) @(negedge clk);
        #11;
        rst_n = 1'b1;
    endtask

    // reference search on the model
    function automatic logic [4:0] expected_code(input real mismatch_lsb);
        logic [4:0] code;
        logic [4:0] trial;
        code = 5'd0;
        for (int k = 4; k >= 0; k--) begin
            trial = code | (5'd1 << k);
            if (core_vbg($itor(trial), 1'b1, mismatch_lsb) < core_vbg($itor(trial), 1'b0, mismatch_lsb))
                code = trial;
        end
        return code;
    endfunction

    // one calibration from the release of a reset. rdy rises at rdy_cycle
    // falling edges after the release, or is already high when rdy_cycle is
    // negative
    task automatic calibrate(input real mismatch_lsb, input int rdy_cycle,
                             input logic check_residual, output logic [4:0] final_code);
        int cycle;
        int start;
        int n;
        int bit_position;
        int phase;
        logic [4:0] decided;
        logic [4:0] trial;
        logic [4:0] reference;
        logic error_expected;
        logic timed_out;
        logic [CHECK*3-1:0] check_states;
        real residual;
        real vbg_a;
        real vbg_b;
        real difference;
        string name;

        mismatch = mismatch_lsb;
        name = $sformatf("mismatch %0.2f, rdy at %0d", mismatch_lsb, rdy_cycle);
        calibrations++;

        // wait for rdy
        cycle = 0;
        start = -1;
        timed_out = 1'b0;
        while (start < 0) begin
            @(negedge clk);
            cycle++;
            if (cycle == rdy_cycle) begin
                #100;
                rdy = 1'b1;
            end
            if (pre_en === 1'b1) begin
                start = cycle;
            end else begin
                expect_outputs({name, ", waiting"}, 5'd16, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0);
                if (cycle < TIMEOUT - 6 && error !== 1'b0)
                    fail({name, ": error before the time-out"});
                if (cycle > TIMEOUT + 4 && error !== 1'b1)
                    fail({name, ": no error after the time-out"});
                timed_out = timed_out | (error === 1'b1);
                if (cycle > TIMEOUT + 600) begin
                    fail({name, ": calibration never started"});
                    start = cycle;
                end
            end
        end
        // two synchroniser flops, then the registered pre_en
        if (rdy_cycle >= 0 && start - rdy_cycle != 3)
            fail($sformatf("%s: pre_en %0d cycles after rdy", name, start - rdy_cycle));
        if (rdy_cycle < 0 && start != 3)
            fail($sformatf("%s: pre_en %0d cycles after reset release", name, start));

        // sequence, one check per cycle
        decided = 5'd0;
        vbg_a = 0.0;
        vbg_b = 0.0;
        residual = 0.0;
        for (n = 0; n < DONE_START + 4; n++) begin
            if (n > 0)
                @(negedge clk);
            if (n < SEARCH_START) begin
                expect_outputs({name, ", tail"}, 5'd16, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0);
            end else if (n < CHECK_START) begin
                bit_position = 4 - (n - SEARCH_START) / BIT;
                phase = (n - SEARCH_START) % BIT;
                trial = decided | (5'd1 << bit_position);
                if (phase < 6)
                    expect_outputs($sformatf("%s, bit %0d auto-zero", name, bit_position),
                                   trial, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0);
                else if (phase == 6)
                    expect_outputs($sformatf("%s, bit %0d release", name, bit_position),
                                   trial, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0);
                else if (phase < 13)
                    expect_outputs($sformatf("%s, bit %0d settle", name, bit_position),
                                   trial, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0);
                else if (phase == 13)
                    expect_outputs($sformatf("%s, bit %0d strobe", name, bit_position),
                                   trial, 1'b0, 1'b1, 1'b0, 1'b1, 1'b1, 1'b0);
                else begin
                    // the decided bit may already show in this cycle
                    if (cmp === 1'b1)
                        decided = trial;
                    if (trim === decided)
                        trial = decided;
                    expect_outputs($sformatf("%s, bit %0d decide", name, bit_position),
                                   trial, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0);
                end
            end else if (n < DONE_START) begin
                check_states[n - CHECK_START] = swap;
                expect_outputs({name, ", check"}, decided, 1'b1,
                               (n - CHECK_START >= CHECK && n - CHECK_START < 2 * CHECK),
                               1'b1, 1'b0, 1'b1, 1'b0);
                if (n == CHECK_START + CHECK - 1)
                    vbg_a = vbg_now();
                if (n == CHECK_START + 2 * CHECK - 1) begin
                    vbg_b = vbg_now();
                    residual = mismatch + units_on() - BALANCE;
                end
            end else begin
                expect_outputs({name, ", done"}, decided, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1);
            end
        end

        // check phase order, A then B then A
        if (check_states !== {{CHECK{1'b0}}, {CHECK{1'b1}}, {CHECK{1'b0}}})
            fail($sformatf("%s: check phase states %b", name, check_states));

        // result
        final_code = trim;
        reference = expected_code(mismatch_lsb);
        if (final_code !== reference)
            fail($sformatf("%s: final code %0d, expected %0d", name, final_code, reference));
        error_expected = timed_out || rdy_cycle > TIMEOUT || final_code == 5'd0 || final_code == 5'd31;
        if (error !== error_expected)
            fail($sformatf("%s: error %b, expected %b", name, error, error_expected));
        if (final_code === 5'd0 && error === 1'b1)
            rail_low++;
        if (final_code === 5'd31 && error === 1'b1)
            rail_high++;

        // the state difference of the check phase, which the powerup bench
        // reads, must be the residual times one LSB
        difference = vbg_b - vbg_a;
        if (difference - residual * lsb_difference > 0.02 * lsb_difference
            || residual * lsb_difference - difference > 0.02 * lsb_difference)
            fail($sformatf("%s: check phase difference %0.4f mV for a residual of %0.3f LSB",
                           name, difference * 1e3, residual));
        if (check_residual) begin
            if (residual > 0.5 || residual < -0.5)
                fail($sformatf("%s: residual %0.3f LSB", name, residual));
            if (residual > max_residual)
                max_residual = residual;
            if (-residual > max_residual)
                max_residual = -residual;
        end
    endtask

    // a search cut short by a reset in state B
    task automatic interrupt(input real mismatch_lsb, input logic [4:0] at_code,
                             input int rdy_cycle);
        int cycle;
        mismatch = mismatch_lsb;
        apply_reset("reset before an interrupted search", 1'b0);
        repeat (rdy_cycle) @(negedge clk);
        #100;
        rdy = 1'b1;
        cycle = 0;
        while (!(trim === at_code && swap === 1'b1) && cycle < TIMEOUT + 600) begin
            @(negedge clk);
            cycle++;
        end
        if (trim !== at_code || swap !== 1'b1 || az !== 1'b0 || pre_en !== 1'b1
            || error !== (rdy_cycle > TIMEOUT))
            fail($sformatf("interrupted search never reached code %0d in state B", at_code));
        apply_reset("reset in the middle of a search", 1'b1);
    endtask

    initial begin
        logic [4:0] code;
        logic [4:0] code_plus;
        logic [4:0] code_minus;

        $timeformat(-9, 0, " ns", 0);

        // model sanity, one LSB at 27 C and the sign of a low code
        lsb_difference = core_vbg(17.0, 1'b1, 0.0) - core_vbg(17.0, 1'b0, 0.0);
        if (lsb_difference < 0.3e-3 || lsb_difference > 0.5e-3)
            fail($sformatf("model gives %0.4f mV between states for one LSB", lsb_difference * 1e3));
        if (!(core_vbg(10.0, 1'b1, 0.0) < core_vbg(10.0, 1'b0, 0.0)))
            fail("model does not give vbg(B) < vbg(A) for a low code");

        // power-up reset before the first clock edge
        #3;
        rst_n = 1'b0;
        #5;
        expect_reset_state("power-up reset");
        repeat (2) @(negedge clk);
        expect_reset_state("power-up reset, clocked");

        // mismatch of five LSB either way
        apply_reset("reset", 1'b0);
        calibrate(5.0, 10, 1'b1, code_plus);
        apply_reset("reset", 1'b0);
        calibrate(-5.0, 10, 1'b1, code_minus);
        if (!(code_plus < 5'd16 && code_minus > 5'd16))
            fail($sformatf("mismatch +5 gave code %0d and -5 gave %0d, not either side of 16",
                           code_plus, code_minus));

        // sweep over the trim range in quarter LSB steps
        for (int i = 0; i <= 124; i++) begin
            apply_reset("reset", 1'b0);
            calibrate(-15.5 + 0.25 * i, 3 + i % 7, 1'b1, code);
        end

        // beyond the range, so the code sits on a rail
        apply_reset("reset", 1'b0);
        calibrate(17.0, 10, 1'b0, code);
        apply_reset("reset", 1'b0);
        calibrate(-17.0, 10, 1'b0, code);
        if (rail_low == 0 || rail_high == 0)
            fail($sformatf("%0d calibrations ended at 0 and %0d at 31 with error set", rail_low, rail_high));

        // rdy after the time-out, and rdy already high in reset
        apply_reset("reset", 1'b0);
        calibrate(1.25, TIMEOUT + 44, 1'b1, code);
        apply_reset("reset", 1'b1);
        calibrate(-2.75, -1, 1'b1, code);

        // reset in the middle of a search with error set, then a calibration
        interrupt(4.75, 5'd12, TIMEOUT + 20);
        calibrate(-3.25, -1, 1'b1, code);

        $display("calibrations = %0d", calibrations);
        $display("lsb_difference_mv = %0.4f", lsb_difference * 1e3);
        $display("max_residual_lsb = %0.3f", max_residual);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
