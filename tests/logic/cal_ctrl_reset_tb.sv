`timescale 1ns/1ps

module cal_ctrl_reset_tb;

    localparam real CLOCK_PERIOD = 1000.0;
    localparam int CYCLES = 8;
    // rdy to done is 70 cycles, and the time-out 128
    localparam int CALIBRATION_CYCLES = 160;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic rdy = 1'bx;
    logic cmp = 1'bx;
    logic [4:0] trim;
    logic half, swap, az, strobe, pre_en, done, error;

    int unknown_outputs = 0;
    int failures = 0;
    int samples = 0;

    cal_ctrl dut (
        .clk(clk), .rst_n(rst_n), .rdy(rdy), .cmp(cmp),
        .trim(trim), .half(half), .swap(swap), .az(az), .strobe(strobe),
        .pre_en(pre_en), .done(done), .error(error)
    );

    task automatic sample(input string phase);
        logic [11:0] outputs;
        int unknown;
        outputs = {trim, half, swap, az, strobe, pre_en, done, error};
        unknown = 0;
        for (int i = 0; i < 12; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown++;
        unknown_outputs += unknown;
        samples++;
        if (unknown != 0)
            $display("%s at %0t: outputs %b, %0d unknown", phase, $time, outputs, unknown);
    endtask

    // each half cycle is sampled, so the registers of both edges are seen
    task automatic clock_cycles(input string phase, input logic low, input logic high,
                                input logic counted, input int cycles = CYCLES);
        repeat (cycles) begin
            clk = low;
            #(CLOCK_PERIOD / 2);
            if (counted)
                sample(phase);
            clk = high;
            #(CLOCK_PERIOD / 2);
            if (counted)
                sample(phase);
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // reset with the clock and every input unknown
        #100;
        rst_n = 1'b0;
        #5;
        sample("reset, clock unknown");
        #1000;
        sample("reset, clock unknown");

        clock_cycles("reset, clock toggling, inputs unknown", 1'b0, 1'b1, 1'b1);
        clock_cycles("reset, clock through x, inputs unknown", 1'bx, 1'b1, 1'b1);
        clock_cycles("reset, clock through x, inputs unknown", 1'b0, 1'bx, 1'b1);

        // release with unknown inputs
        rst_n = 1'b1;
        clock_cycles("running, inputs unknown", 1'b0, 1'b1, 1'b0);

        // reset again with known inputs
        rdy = 1'b0;
        cmp = 1'b0;
        #37;
        rst_n = 1'b0;
        #5;
        sample("reset, inputs known");
        clock_cycles("reset, inputs known", 1'b0, 1'b1, 1'b1);
        rdy = 1'b1;
        cmp = 1'b1;
        clock_cycles("reset, inputs known", 1'b0, 1'b1, 1'b1);

        // a whole calibration after the release, then the wait for rdy to its time-out
        rst_n = 1'b1;
        clock_cycles("calibration after reset", 1'b0, 1'b1, 1'b1, CALIBRATION_CYCLES);
        if (done !== 1'b1) begin
            $display("FAIL at %0t: no done after the release", $time);
            failures++;
        end
        rdy = 1'b0;
        #37;
        rst_n = 1'b0;
        #5;
        sample("reset, inputs known");
        rst_n = 1'b1;
        clock_cycles("waiting for rdy after reset", 1'b0, 1'b1, 1'b1, CALIBRATION_CYCLES);
        if (error !== 1'b1) begin
            $display("FAIL at %0t: no error after the release without rdy", $time);
            failures++;
        end

        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
