// Self-checking testbench of the wake-up sequencer, for the RTL and the synthesised netlist
`timescale 1ns / 1ps

module sequencer_tb;

    // wake-up timing as the plan states it, not as the RTL computes it
    localparam int SyncFlops = 2;
    localparam int ResetCycles = 48;
    localparam int FreeCycles = 8;
    localparam int ValidRise = SyncFlops + ResetCycles;
    localparam int RstFall = ValidRise - FreeCycles;

    localparam real Period = 33.8624;
    localparam real Settle = 1.0;
    localparam real DataDelay = 3.0;
    localparam int MaxCycles = 3000;

    logic CLK = 1'b0;
    logic PD = 1'b0;
    logic D = 1'b0;
    wire  RST, DOUT, VALID;

    sequencer dut (.CLK(CLK), .PD(PD), .D(D), .RST(RST), .DOUT(DOUT), .VALID(VALID));

    // Icarus 13 reads $isunknown of a concatenation as 1 whatever its bits, so the outputs
    // are gathered on a vector first.
    wire [2:0] outputs = {RST, VALID, DOUT};

    int   checks = 0;
    int   failures = 0;
    int   unknowns = 0;
    int   cycles = 0;
    logic armed = 1'b0;
    logic watching = 1'b0;
    logic clock_enable = 1'b1;
    logic data_high = 1'b0;
    int   seed = 7;

    // clock, rising at (k + 1/2) periods and held at its level while disabled
    always begin
        #(Period / 2);
        if (clock_enable) CLK = ~CLK;
    end

    always @(posedge CLK) begin
        cycles++;
        if (cycles > MaxCycles) begin
            $display("error: cycle bound of %0d reached", MaxCycles);
            $finish;
        end
    end

    // D changes after the CLK fall, as the quantizer's decision does
    always @(negedge CLK) begin
        #(DataDelay);
        D = data_high ? 1'b1 : $random(seed) & 1;
    end

    // reference model, counting CLK rises since PD fell
    int   rises = 0;
    logic model_rst = 1'b1;
    logic model_valid = 1'b0;
    logic model_dout = 1'b0;

    always @(posedge PD) begin
        armed = 1'b1;
        rises = 0;
        model_rst = 1'b1;
        model_valid = 1'b0;
        model_dout = 1'b0;
    end

    always @(posedge PD) begin
        #(Settle);
        watching = 1'b1;
    end

    always @(posedge CLK) begin
        if (armed && PD === 1'b0) begin
            rises++;
            model_dout = model_valid & D;
            model_valid = rises >= ValidRise;
            model_rst = rises < RstFall;
        end
    end

    task automatic fail(string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    task automatic check(logic condition, string message);
        checks++;
        if (!condition) fail(message);
    endtask

    task automatic check_outputs(string where);
        checks++;
        if ($isunknown(outputs)) begin
            unknowns++;
            fail($sformatf("unknown output after %s: RST=%b VALID=%b DOUT=%b", where, RST, VALID, DOUT));
        end else if (RST !== model_rst || VALID !== model_valid || DOUT !== model_dout) begin
            fail($sformatf("after %s, rise %0d since release: RST=%b VALID=%b DOUT=%b, expected %b %b %b",
                           where, rises, RST, VALID, DOUT, model_rst, model_valid, model_dout));
        end
    endtask

    // reset test and model comparison at every clock edge and after every PD edge
    always @(CLK) begin
        if (armed) begin
            #(Settle);
            check_outputs(CLK ? "CLK rise" : "CLK fall");
        end
    end

    always @(PD) begin
        if (armed) begin
            #(Settle);
            check_outputs(PD ? "PD rise" : "PD fall");
        end
    end

    // An X that comes and goes between the checks is caught here. The watch starts a settling
    // time after the first PD, because the netlist's flops clear over several delta cycles.
    always @(outputs) begin
        if (watching && $isunknown(outputs)) begin
            unknowns++;
            fail($sformatf("unknown output: RST=%b VALID=%b DOUT=%b", RST, VALID, DOUT));
        end
    end

    // PD placed at a share of the period after a CLK rise
    task automatic after_rise(real share);
        @(posedge CLK);
        #(share * Period);
    endtask

    task automatic expect_cleared(string where);
        check(RST === 1'b1 && VALID === 1'b0 && DOUT === 1'b0,
              $sformatf("%s: RST=%b VALID=%b DOUT=%b, expected 1 0 0", where, RST, VALID, DOUT));
    endtask

    // PD release and the whole count, with the rise numbers of the RST fall and VALID rise
    task automatic count_wakeup(string label);
        int rst_rise = 0;
        int valid_rise = 0;

        for (int rise = 1; rise <= ValidRise + 4; rise++) begin
            @(posedge CLK);
            #(Settle);
            if (rst_rise == 0 && RST === 1'b0) rst_rise = rise;
            if (valid_rise == 0 && VALID === 1'b1) valid_rise = rise;
        end
        check(rst_rise == RstFall,
              $sformatf("%s: RST fell at rise %0d after release, expected %0d", label, rst_rise, RstFall));
        check(valid_rise == ValidRise,
              $sformatf("%s: VALID rose at rise %0d after release, expected %0d", label, valid_rise, ValidRise));
    endtask

    task automatic release_and_count(real share, string label);
        after_rise(share);
        PD = 1'b0;
        count_wakeup(label);
    endtask

    // PD asserted from full operation, with DOUT high beforehand
    task automatic assert_from_operation(real share, string label);
        data_high = 1'b1;
        repeat (2) @(posedge CLK);
        after_rise(share);
        check(RST === 1'b0 && VALID === 1'b1 && DOUT === 1'b1,
              $sformatf("%s: before PD RST=%b VALID=%b DOUT=%b, expected 0 1 1", label, RST, VALID, DOUT));
        PD = 1'b1;
        #(Settle);
        expect_cleared(label);
        data_high = 1'b0;
    endtask

    task automatic hold_clock(logic level);
        wait (CLK === level);
        #(Settle);
        clock_enable = 1'b0;
    endtask

    // PD asserted from operation with CLK stopped at a level, and held there
    task automatic assert_with_clock_held(logic level);
        string name = level ? "high" : "low";
        data_high = 1'b1;
        repeat (3) @(posedge CLK);
        hold_clock(level);
        #(2 * Period);
        check(RST === 1'b0 && VALID === 1'b1 && DOUT === 1'b1, {"outputs active before PD with CLK held ", name});
        PD = 1'b1;
        #(Settle);
        expect_cleared({"PD with CLK held ", name});
        #(5 * Period);
        expect_cleared({"PD held with CLK held ", name});
    endtask


    real release_shares[4] = '{0.2, 0.7, 0.45, 0.95};
    real assert_shares[4] = '{0.1, 0.4, 0.6, 0.9};

    initial begin
        // flops of the netlist are unknown until the first PD
        repeat (3) @(posedge CLK);
        #(0.3 * Period);
        PD = 1'b1;
        #(Settle);
        expect_cleared("first PD");
        repeat (3) @(posedge CLK);

        // release and assertion at several points of the period, with random D in between
        for (int i = 0; i < 4; i++) begin
            release_and_count(release_shares[i], $sformatf("release at %.2f period", release_shares[i]));
            repeat (24) @(posedge CLK);
            assert_from_operation(assert_shares[i], $sformatf("PD at %.2f period", assert_shares[i]));
            repeat (3) @(posedge CLK);
        end

        // PD with RST already low and VALID still low
        after_rise(0.3);
        PD = 1'b0;
        repeat (RstFall + 3) @(posedge CLK);
        after_rise(0.75);
        check(RST === 1'b0 && VALID === 1'b0, "RST low and VALID low before PD late in the count");
        PD = 1'b1;
        #(Settle);
        expect_cleared("PD late in the count");
        repeat (3) @(posedge CLK);

        // short PD pulses within a cycle and across a rise restart the count
        after_rise(0.5);
        PD = 1'b0;
        repeat (20) @(posedge CLK);
        after_rise(0.3);
        PD = 1'b1;
        #(Settle);
        expect_cleared("PD pulse within a cycle");
        #(0.25 * Period);
        PD = 1'b0;
        count_wakeup("release after a pulse within a cycle");
        repeat (4) @(posedge CLK);
        after_rise(0.8);
        PD = 1'b1;
        #(Settle);
        expect_cleared("PD pulse across a rise");
        release_and_count(0.1, "release after a pulse across a rise");

        // PD with CLK held high, then low
        repeat (8) @(posedge CLK);
        assert_with_clock_held(1'b1);
        data_high = 1'b0;
        clock_enable = 1'b1;
        repeat (3) @(posedge CLK);
        release_and_count(0.6, "release after CLK held high");

        repeat (4) @(posedge CLK);
        assert_with_clock_held(1'b0);

        // release while CLK is held: nothing moves until the clock runs
        PD = 1'b0;
        #(5 * Period);
        expect_cleared("release with CLK held low");
        data_high = 1'b0;
        clock_enable = 1'b1;
        for (int rise = 1; rise <= ValidRise; rise++) @(posedge CLK);
        #(Settle);
        check(VALID === 1'b1, $sformatf("VALID low %0d rises after the clock restarted", ValidRise));
        repeat (16) @(posedge CLK);
        #(Settle);

        $display("summary: checks = %0d, failures = %0d, unknowns = %0d, cycles = %0d",
                 checks, failures, unknowns, cycles);
        $finish;
    end

endmodule
