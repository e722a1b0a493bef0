`timescale 1ns/1ps

module cal_ctrl_tb #(
    parameter real DUTY = 0.5
);

    localparam real CLOCK_PERIOD = 1000.0;
    localparam real HIGH_TIME = DUTY * CLOCK_PERIOD;
    localparam real LOW_TIME = CLOCK_PERIOD - HIGH_TIME;
    localparam int TIMEOUT = 128;
    localparam int TAIL = 10;
    localparam int BIT = 7;
    localparam int CHECK = 3;
    localparam int SYNC = 2;
    localparam int DONE_CYCLES = 4;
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
    int reruns = 0;
    int bracket_errors = 0;
    int illegal_states = 0;
    int illegal_recovered = 0;
    int flipped_cases = 0;
    real time_one_search = 0.0;
    real time_rerun = 0.0;
    real max_residual = 0.0;
    real lsb_difference = 0.0;

    cal_ctrl dut (
        .clk(clk), .rst_n(rst_n), .rdy(rdy), .cmp(cmp),
        .trim(trim), .half(half), .swap(swap), .az(az), .strobe(strobe),
        .pre_en(pre_en), .done(done), .error(error)
    );

    initial forever begin
        #(LOW_TIME) clk = 1'b1;
        #(HIGH_TIME) clk = 1'b0;
    end

    // outputs are read in the middle of each half cycle, away from the edges of either
    task automatic high_half();
        @(posedge clk);
        #(HIGH_TIME / 2);
    endtask

    task automatic low_half();
        @(negedge clk);
        #(LOW_TIME / 2);
    endtask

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
    // flips[i] inverts the i-th decision of a calibration, counted from 0
    // at the first strobe after calibrate() starts
    logic [31:0] flips = '0;
    int strobes = 0;

    realtime release_time = 0.0;
    realtime strobe_time = 0.0;

    always @(negedge az) begin
        held = vbg_now();
        release_time = $realtime;
    end

    always @(posedge strobe) begin
        strobe_time = $realtime;
        #20;
        cmp = (vbg_now() < held) ^ (strobes < 32 && flips[strobes] === 1'b1);
        strobes++;
    end

    // last edges of rdy and done
    realtime rdy_time = 0.0;
    realtime done_time = 0.0;
    always @(posedge rdy) rdy_time = $realtime;
    always @(posedge done) done_time = $realtime;

    // checking helpers
    task automatic fail(input string what);
        failures++;
        if (messages < MAX_MESSAGES)
            $display("FAIL at %0t: %s", $time, what);
        messages++;
    endtask

    // release to state B is the high time and the strobe the low time, whatever the duty
    int half_cycles_timed = 0;

    always @(posedge swap) begin
        if (az === 1'b0 && rst_n === 1'b1) begin
            half_cycles_timed++;
            if ($realtime - release_time - HIGH_TIME > 1.0 || HIGH_TIME - ($realtime - release_time) > 1.0)
                fail($sformatf("state B %0.1f ns after the release, expected %0.1f ns",
                               $realtime - release_time, HIGH_TIME));
        end
    end

    always @(negedge strobe) begin
        if (rst_n === 1'b1) begin
            half_cycles_timed++;
            if ($realtime - strobe_time - LOW_TIME > 1.0 || LOW_TIME - ($realtime - strobe_time) > 1.0)
                fail($sformatf("strobe %0.1f ns wide, expected %0.1f ns", $realtime - strobe_time, LOW_TIME));
        end
    end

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

    // both halves of the next cycle
    task automatic expect_cycle(input string phase, input logic [4:0] code,
                                input logic exp_half, input logic exp_swap,
                                input logic exp_az, input logic exp_strobe,
                                input logic exp_pre_en, input logic exp_done);
        high_half();
        expect_outputs(phase, code, exp_half, exp_swap, exp_az, exp_strobe, exp_pre_en, exp_done);
        low_half();
        expect_outputs(phase, code, exp_half, exp_swap, exp_az, exp_strobe, exp_pre_en, exp_done);
    endtask

    task automatic expect_reset_state(input string phase);
        expect_outputs(phase, 5'd16, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0);
        if (error !== 1'b0)
            fail($sformatf("%s: error %b in reset", phase, error));
    endtask

    // reset is asserted between clock edges and checked before the next one,
    // which shows that the assertion is asynchronous
    task automatic apply_reset(input string phase, input logic rdy_during_reset);
        low_half();
        #37;
        rst_n = 1'b0;
        rdy = rdy_during_reset;
        #5;
        expect_reset_state(phase);
        repeat (3) low_half();
        #11;
        rst_n = 1'b1;
    endtask

    // reference search on the model, with search decision flipped (0 to 4)
    // inverted, or none when it is negative
    function automatic logic [4:0] search_code(input real mismatch_lsb, input int flipped);
        logic [4:0] code;
        logic [4:0] trial;
        code = 5'd0;
        for (int k = 4; k >= 0; k--) begin
            trial = code | (5'd1 << k);
            if ((core_vbg($itor(trial), 1'b1, mismatch_lsb) < core_vbg($itor(trial), 1'b0, mismatch_lsb))
                ^ (4 - k == flipped))
                code = trial;
        end
        return code;
    endfunction

    function automatic logic [4:0] expected_code(input real mismatch_lsb);
        return search_code(mismatch_lsb, -1);
    endfunction

    // code on the outputs until the falling edge after the next rising edge
    logic [4:0] shown_code = 5'd16;

    // one decision, a search bit or a bracket side, over the next BIT cycles
    // The trial code comes in the second half of cycle 0, the auto-zero is released at cycle 3,
    // state B starts in its second half and the strobe in the second half of cycle 6. seen is
    // cmp at the end of the strobe, where the next rising edge takes it.
    task automatic decision(input string name, input logic [4:0] trial, output logic seen);
        for (int phase = 0; phase < BIT; phase++) begin
            high_half();
            if (phase == 0)
                expect_outputs({name, " auto-zero, code not yet applied"}, shown_code, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0);
            else if (phase < 3)
                expect_outputs({name, " auto-zero"}, trial, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0);
            else if (phase == 3)
                expect_outputs({name, " release"}, trial, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0);
            else
                expect_outputs({name, " settle"}, trial, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0);
            low_half();
            if (phase < 3)
                expect_outputs({name, " auto-zero"}, trial, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0);
            else if (phase < 6)
                expect_outputs({name, " settle"}, trial, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0);
            else
                expect_outputs({name, " strobe"}, trial, 1'b0, 1'b1, 1'b0, 1'b1, 1'b1, 1'b0);
        end
        seen = cmp;
        shown_code = trial;
    endtask

    // first rising edge after a time
    function automatic realtime next_rising_edge(input realtime moment);
        realtime edge_time;
        edge_time = LOW_TIME;
        while (edge_time <= moment)
            edge_time += CLOCK_PERIOD;
        return edge_time;
    endfunction

    // result of the last calibration
    int last_searches = 0;
    int last_decisions = 0;
    logic last_bracket_passed = 1'b0;

    // every cycle from the first with pre_en high to done against the phase
    // table. error_before is the error left by the wait for rdy
    task automatic follow(input string name, input logic error_before, input logic timed,
                          input logic check_residual, output logic [4:0] final_code);
        int n;
        int searches;
        int decisions;
        logic seen;
        logic passed;
        logic [4:0] decided;
        logic [4:0] trial;
        logic [4:0] reference;
        logic error_expected;
        logic [CHECK*3-1:0] check_states;
        real residual;
        real vbg_a;
        real vbg_b;
        real difference;
        realtime expected_done;

        // wait after rdy
        shown_code = 5'd16;
        expect_outputs({name, ", tail"}, 5'd16, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0);
        for (n = 1; n < TAIL; n++)
            expect_cycle({name, ", tail"}, 5'd16, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0);

        // search and bracket, once more if the bracket fails
        searches = 0;
        decisions = 0;
        passed = 1'b0;
        decided = 5'd0;
        while (searches < 2 && !passed) begin
            searches++;
            decided = 5'd0;
            for (int k = 4; k >= 0; k--) begin
                trial = decided | (5'd1 << k);
                decision($sformatf("%s, search %0d bit %0d", name, searches, k), trial, seen);
                decisions++;
                if (seen === 1'b1)
                    decided = trial;
            end
            passed = 1'b1;
            if (decided >= 5'd1) begin
                decision($sformatf("%s, search %0d bracket at %0d", name, searches, decided - 5'd1),
                         decided - 5'd1, seen);
                decisions++;
                if (seen !== 1'b1)
                    passed = 1'b0;
            end
            if (decided <= 5'd29) begin
                decision($sformatf("%s, search %0d bracket at %0d", name, searches, decided + 5'd2),
                         decided + 5'd2, seen);
                decisions++;
                if (seen !== 1'b0)
                    passed = 1'b0;
            end
        end
        last_searches = searches;
        last_decisions = decisions;
        last_bracket_passed = passed;
        if (searches == 2)
            reruns++;
        if (!passed)
            bracket_errors++;
        if (strobes != decisions)
            fail($sformatf("%s: %0d strobes for %0d decisions", name, strobes, decisions));

        // check phase, A then B, then final settle in A
        vbg_a = 0.0;
        vbg_b = 0.0;
        residual = 0.0;
        for (n = 0; n < 3 * CHECK; n++) begin
            if (n == 0) begin
                high_half();
                expect_outputs({name, ", check, code not yet applied"}, shown_code, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0);
                low_half();
                expect_outputs({name, ", check"}, decided, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0);
            end else
                expect_cycle({name, ", check"}, decided, 1'b1, (n >= CHECK && n < 2 * CHECK),
                             1'b1, 1'b0, 1'b1, 1'b0);
            check_states[n] = swap;
            if (error !== (error_before || !passed))
                fail($sformatf("%s, check: error %b, expected %b", name, error, error_before || !passed));
            if (n == CHECK - 1)
                vbg_a = vbg_now();
            if (n == 2 * CHECK - 1) begin
                vbg_b = vbg_now();
                residual = mismatch + units_on() - BALANCE;
            end
        end

        // done
        final_code = decided;
        error_expected = error_before || !passed || final_code == 5'd0 || final_code == 5'd31;
        for (n = 0; n < DONE_CYCLES; n++) begin
            expect_cycle({name, ", done"}, decided, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1);
            if (error !== error_expected)
                fail($sformatf("%s: error %b, expected %b", name, error, error_expected));
        end

        // check phase order, A then B then A
        if (check_states !== {{CHECK{1'b0}}, {CHECK{1'b1}}, {CHECK{1'b0}}})
            fail($sformatf("%s: check phase states %b", name, check_states));

        // a search without a disturbance ends on the model's code
        reference = expected_code(mismatch);
        if (flips == '0 && final_code !== reference)
            fail($sformatf("%s: final code %0d, expected %0d", name, final_code, reference));
        if (flips == '0 && searches != 1)
            fail($sformatf("%s: the bracket failed with an ideal comparator", name));
        if (final_code === 5'd0 && error === 1'b1)
            rail_low++;
        if (final_code === 5'd31 && error === 1'b1)
            rail_high++;

        // rdy to done against the phase count
        if (timed) begin
            expected_done = next_rising_edge(rdy_time)
                            + (SYNC + TAIL + BIT * decisions + 3 * CHECK) * CLOCK_PERIOD;
            if (done_time - expected_done > 1.0 || expected_done - done_time > 1.0)
                fail($sformatf("%s: done %0.1f ns after rdy, expected %0.1f ns for %0d decisions",
                               name, done_time - rdy_time, expected_done - rdy_time, decisions));
            else if (searches == 1 && decisions == 7)
                time_one_search = done_time - rdy_time;
            else if (searches == 2 && decisions == 14)
                time_rerun = done_time - rdy_time;
        end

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

    // one calibration from the release of a reset. rdy rises at rdy_cycle
    // falling edges after the release, or is already high when rdy_cycle is
    // negative
    task automatic calibrate(input real mismatch_lsb, input int rdy_cycle,
                             input logic check_residual, output logic [4:0] final_code);
        int cycle;
        int start;
        logic timed_out;
        string name;

        mismatch = mismatch_lsb;
        name = $sformatf("mismatch %0.3f, rdy at %0d", mismatch_lsb, rdy_cycle);
        if (flips != '0)
            name = $sformatf("%s, flips %b", name, flips);
        calibrations++;
        strobes = 0;
        done_time = -1.0;

        // wait for rdy
        cycle = 0;
        start = -1;
        timed_out = 1'b0;
        while (start < 0) begin
            low_half();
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
        if (rdy_cycle >= 0 && start - rdy_cycle != SYNC + 1)
            fail($sformatf("%s: pre_en %0d cycles after rdy", name, start - rdy_cycle));
        if (rdy_cycle < 0 && start != SYNC + 1)
            fail($sformatf("%s: pre_en %0d cycles after reset release", name, start));

        follow(name, timed_out || rdy_cycle > TIMEOUT, rdy_cycle >= 0, check_residual, final_code);
    endtask

    // a search cut short by a reset in state B
    task automatic interrupt(input real mismatch_lsb, input logic [4:0] at_code,
                             input int rdy_cycle);
        int cycle;
        mismatch = mismatch_lsb;
        apply_reset("reset before an interrupted search", 1'b0);
        repeat (rdy_cycle) low_half();
        #100;
        rdy = 1'b1;
        cycle = 0;
        while (!(trim === at_code && swap === 1'b1) && cycle < TIMEOUT + 600) begin
            low_half();
            cycle++;
        end
        if (trim !== at_code || swap !== 1'b1 || az !== 1'b0 || pre_en !== 1'b1
            || error !== (rdy_cycle > TIMEOUT))
            fail($sformatf("interrupted search never reached code %0d in state B", at_code));
        apply_reset("reset in the middle of a search", 1'b1);
    endtask

    logic [2:0] forced_state;

    // an unused state encoding forced into the state register for part of a
    // cycle, during a search or after done: the logic must start a fresh
    // calibration, with done low until it ends
    task automatic illegal_state(input real mismatch_lsb, input logic [2:0] encoding,
                                 input logic after_done);
        logic [4:0] code;
        logic [4:0] reference;
        int failures_before;
        string name;
        name = $sformatf("state %0d forced %s", encoding, after_done ? "after done" : "in a search");
        failures_before = failures;
        illegal_states++;
        apply_reset("reset before an illegal state", 1'b0);
        if (after_done) begin
            calibrate(mismatch_lsb, 5, 1'b1, code);
        end else begin
            mismatch = mismatch_lsb;
            repeat (5) low_half();
            #100;
            rdy = 1'b1;
            // into the second bit's settling in state B
            repeat (SYNC + 1 + TAIL + BIT + 4) low_half();
            if (swap !== 1'b1 || pre_en !== 1'b1)
                fail({name, ": not in state B of the second bit"});
        end
        if (!after_done && done !== 1'b0 || after_done && done !== 1'b1)
            fail($sformatf("%s: done %b before the force", name, done));

        #50;
        forced_state = encoding;
        force dut.state = forced_state;
        #100;
        release dut.state;
        // the edge after the release decodes the unused encoding
        low_half();
        calibrations++;
        strobes = 0;
        expect_outputs({name, ", next cycle"}, 5'd16, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0);
        if (error !== 1'b0)
            fail({name, ": error set after the unused encoding"});
        // rdy is still high and synchronised, so the wait after rdy follows
        low_half();
        if (pre_en !== 1'b1) begin
            fail({name, ": no fresh calibration"});
        end else begin
            follow(name, 1'b0, 1'b0, 1'b1, code);
            reference = expected_code(mismatch_lsb);
            if (code !== reference || last_searches != 1)
                fail($sformatf("%s: code %0d after %0d searches, expected %0d after one",
                               name, code, last_searches, reference));
        end
        if (failures == failures_before)
            illegal_recovered++;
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
        repeat (2) low_half();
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

        // balance points on every code boundary k and 1/8 LSB either side, from inside code 0
        // to inside code 31: the bracket passes first time and the code is right
        for (int k = 0; k <= 32; k++) begin
            for (int side = -1; side <= 1; side++) begin
                real balance;
                logic [4:0] right;
                balance = k + 0.125 * side;
                if (balance >= 0.0 && balance < 32.0) begin
                    apply_reset("reset", 1'b0);
                    calibrate(BALANCE - balance, 3 + (k + side) % 5, 1'b1, code);
                    right = side < 0 ? k - 1 : k;
                    if (last_searches != 1)
                        fail($sformatf("balance %0.3f: %0d searches", balance, last_searches));
                    if (!(code === right || side == 0 && code === k - 1))
                        fail($sformatf("balance %0.3f: code %0d", balance, code));
                    if (error !== (code == 5'd0 || code == 5'd31))
                        fail($sformatf("balance %0.3f: error %b on code %0d", balance, error, code));
                end
            end
        end

        // every search decision flipped in turn at 1/8 LSB either side of every code
        // boundary: a search that ends one LSB off passes the bracket and keeps its
        // code, one further off reruns to the right code
        for (int k = 1; k <= 31; k++) begin
            for (int side = -1; side <= 1; side += 2) begin
                for (int flipped = 0; flipped < 5; flipped++) begin
                    real balance;
                    int off;
                    logic [4:0] right;
                    logic [4:0] searched;
                    logic [4:0] kept;
                    balance = k + 0.125 * side;
                    if (balance <= 31.0) begin
                        right = expected_code(BALANCE - balance);
                        searched = search_code(BALANCE - balance, flipped);
                        off = searched > right ? searched - right : right - searched;
                        kept = off == 1 ? searched : right;
                        apply_reset("reset", 1'b0);
                        flips = 32'd1 << flipped;
                        calibrate(BALANCE - balance, 3 + (k + flipped) % 5, off != 1, code);
                        flipped_cases++;
                        if (off == 0 || last_searches != (off == 1 ? 1 : 2) || code !== kept
                            || error !== (kept == 5'd0 || kept == 5'd31))
                            fail($sformatf("balance %0.3f, decision %0d flipped: search ended on %0d, %0d searches, code %0d, error %b",
                                           balance, flipped, searched, last_searches, code, error));
                        flips = '0;
                    end
                end
            end
        end

        // a search one LSB off either way passes the bracket, two LSB off either way reruns
        begin
            real balances[4];
            int flipped[4];
            int searches[4];
            logic [4:0] codes[4];
            balances = '{8.5, 8.5, 8.5, 11.5};
            flipped = '{4, 1, 3, 3};
            searches = '{1, 1, 2, 2};
            codes = '{5'd9, 5'd7, 5'd8, 5'd11};
            for (int i = 0; i < 4; i++) begin
                apply_reset("reset", 1'b0);
                flips = 32'd1 << flipped[i];
                calibrate(BALANCE - balances[i], 4, searches[i] == 2, code);
                if (last_searches != searches[i] || code !== codes[i] || error !== 1'b0)
                    fail($sformatf("balance %0.3f, decision %0d flipped: %0d searches, code %0d, error %b, expected %0d, %0d, 0",
                                   balances[i], flipped[i], last_searches, code, error, searches[i], codes[i]));
                flips = '0;
            end
        end

        // one flip in the search or its bracket, then a rerun to the right code
        // (decisions 0 to 4 are the search, 5 and 6 the bracket)
        begin
            real balances[5];
            int flipped[5];
            balances = '{20.3, 10.3, 20.3, 7.6, 30.5};
            flipped = '{0, 0, 5, 6, 0};
            for (int i = 0; i < 5; i++) begin
                apply_reset("reset", 1'b0);
                flips = 32'd1 << flipped[i];
                calibrate(BALANCE - balances[i], 4, 1'b1, code);
                if (last_searches != 2 || code !== expected_code(BALANCE - balances[i]) || error !== 1'b0)
                    fail($sformatf("balance %0.3f, decision %0d flipped: %0d searches, code %0d, error %b",
                                   balances[i], flipped[i], last_searches, code, error));
                flips = '0;
            end
        end

        // flips in both searches set error, and done rises with the second code
        // (the second case flips only the rerun's bracket, so its code is right)
        begin
            real balances[3];
            logic [31:0] masks[3];
            balances = '{20.3, 20.3, 10.3};
            masks = '{(32'd1 << 0) | (32'd1 << 7), (32'd1 << 0) | (32'd1 << 12),
                      (32'd1 << 0) | (32'd1 << 8)};
            for (int i = 0; i < 3; i++) begin
                apply_reset("reset", 1'b0);
                flips = masks[i];
                calibrate(BALANCE - balances[i], 4, i == 1, code);
                if (last_searches != 2 || last_bracket_passed || error !== 1'b1 || done !== 1'b1)
                    fail($sformatf("balance %0.3f, flips %b: %0d searches, error %b, done %b",
                                   balances[i], masks[i], last_searches, error, done));
                flips = '0;
            end
        end

        // unused state encodings, in a search and after done
        illegal_state(-4.3, 3'd6, 1'b0);
        illegal_state(5.6, 3'd7, 1'b0);
        illegal_state(-4.3, 3'd7, 1'b1);
        illegal_state(5.6, 3'd6, 1'b1);

        if (half_cycles_timed == 0)
            fail("no release to state B and no strobe was timed");

        // the time from rdy to done, one search and a rerun
        if (time_one_search == 0.0 || time_rerun == 0.0)
            fail("no time from rdy to done was measured for one search or a rerun");

        $display("duty = %0.2f", DUTY);
        $display("half_cycles_timed = %0d", half_cycles_timed);
        $display("calibrations = %0d", calibrations);
        $display("lsb_difference_mv = %0.4f", lsb_difference * 1e3);
        $display("max_residual_lsb = %0.3f", max_residual);
        $display("flipped_decision_cases = %0d", flipped_cases);
        $display("reruns = %0d", reruns);
        $display("bracket_errors = %0d", bracket_errors);
        $display("illegal_states = %0d", illegal_states);
        $display("illegal_states_recovered = %0d", illegal_recovered);
        $display("rdy_to_done_one_search_us = %0.3f", time_one_search * 1e-3);
        $display("rdy_to_done_rerun_us = %0.3f", time_rerun * 1e-3);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
