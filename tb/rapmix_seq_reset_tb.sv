`timescale 1ns / 1ps

// each case has its own sequencer, so that every one starts from unknown registers
module rapmix_seq_reset_tb;
    localparam int PERIOD = 100;
    localparam int SAMPLE_DELAY = 20;
    localparam int DRIVE_DELAY = 70;
    localparam int MESSAGES = 40;

    logic clock = 1'b0;

    logic       idle_low_tck = 1'b0;
    logic       idle_high_tck = 1'b1;
    logic       idle_test = 1'b0;
    logic       idle_rst_n = 1'b1;
    logic [4:0] idle_low_out;
    logic [4:0] idle_high_out;

    logic       running_test = 1'b0;
    logic       running_rst_n = 1'b1;
    logic [4:0] running_out;

    logic       low_clock_on = 1'b0;
    logic       low_test = 1'b0;
    logic       low_rst_n = 1'b1;
    logic       low_after_reset = 1'b0;
    logic [4:0] low_out;

    logic       high_clock_on = 1'b0;
    logic       high_test = 1'b1;
    logic       high_rst_n = 1'b1;
    logic       high_after_reset = 1'b0;
    logic [4:0] high_out;

    logic [2:0] forced_step;

    int step_bits;
    int count_bits;
    int cycle_limit;
    int cycles = 0;
    int checks = 0;
    int unknown = 0;

    // power-up without reset, tck idle low and idle high
    rapmix_seq idle_low (
        .tck(idle_low_tck),
        .rst_n(idle_rst_n),
        .test(idle_test),
        .test_en(idle_low_out[4]),
        .park_sel(idle_low_out[3]),
        .mux(idle_low_out[2:1]),
        .done(idle_low_out[0])
    );

    rapmix_seq idle_high (
        .tck(idle_high_tck),
        .rst_n(idle_rst_n),
        .test(idle_test),
        .test_en(idle_high_out[4]),
        .park_sel(idle_high_out[3]),
        .mux(idle_high_out[2:1]),
        .done(idle_high_out[0])
    );

    // power-up without reset, tck running, then test raised
    rapmix_seq running (
        .tck(clock),
        .rst_n(running_rst_n),
        .test(running_test),
        .test_en(running_out[4]),
        .park_sel(running_out[3]),
        .mux(running_out[2:1]),
        .done(running_out[0])
    );

    // reset before the first clock, with test low and with test high
    rapmix_seq reset_low (
        .tck(clock & low_clock_on),
        .rst_n(low_rst_n),
        .test(low_test),
        .test_en(low_out[4]),
        .park_sel(low_out[3]),
        .mux(low_out[2:1]),
        .done(low_out[0])
    );

    rapmix_seq reset_high (
        .tck(clock & high_clock_on),
        .rst_n(high_rst_n),
        .test(high_test),
        .test_en(high_out[4]),
        .park_sel(high_out[3]),
        .mux(high_out[2:1]),
        .done(high_out[0])
    );

    always #(PERIOD / 2) clock = ~clock;

    always @(posedge clock) begin
        cycles = cycles + 1;
        if (cycles > cycle_limit) $fatal(1, "cycle limit of %0d reached", cycle_limit);
    end

    function automatic string bit_name(int index);
        case (index)
            4: return "test_en";
            3: return "park_sel";
            2: return "mux[1]";
            1: return "mux[0]";
            default: return "done";
        endcase
    endfunction

    function automatic void report(string where, string what);
        unknown++;
        if (unknown <= MESSAGES) $display("bad read at %0t, %s: %s", $time, where, what);
        else if (unknown == MESSAGES + 1) $display("further reads counted, not printed");
    endfunction

    function automatic void sample(string where, logic [4:0] outputs, bit test_low);
        for (int i = 0; i < 5; i++) begin
            checks++;
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                report(where, $sformatf("%s reads %b", bit_name(i), outputs[i]));
            else if (test_low && outputs[i] === 1'b1) report(where, $sformatf("%s reads 1 while test is low", bit_name(i)));
        end
    endfunction

    // icarus takes a case default on an unknown state, so an unreset register still reads
    // as idle at the outputs. the state and its counter are counted as well.
    function automatic void sample_state(string where, logic [31:0] step, logic [31:0] count);
        for (int i = 0; i < step_bits; i++) begin
            checks++;
            if (step[i] !== 1'b0 && step[i] !== 1'b1) report(where, $sformatf("step[%0d] reads %b", i, step[i]));
        end
        for (int i = 0; i < count_bits; i++) begin
            checks++;
            if (count[i] !== 1'b0 && count[i] !== 1'b1) report(where, $sformatf("count[%0d] reads %b", i, count[i]));
        end
    endfunction

    function automatic void sample_all();
        string where;

        sample("power-up, tck idle low", idle_low_out, 1'b1);
        sample("power-up, tck idle high", idle_high_out, 1'b1);

        where = running_test ? "test raised without reset" : "power-up, tck running";
        sample(where, running_out, !running_test);
        if (cycles > 0) sample_state(where, running.step, running.count);

        if (low_after_reset) begin
            where = low_test ? "after reset, test raised" : "reset with test low";
            sample(where, low_out, 1'b0);
            sample_state(where, reset_low.step, reset_low.count);
        end

        if (high_after_reset) begin
            sample("reset with test high", high_out, 1'b0);
            sample_state("reset with test high", reset_high.step, reset_high.count);
        end
    endfunction

    always @(posedge clock) begin
        #(SAMPLE_DELAY);
        sample_all();
    end

    task automatic wait_clocks(int count);
        repeat (count) @(posedge clock);
        #(DRIVE_DELAY);
    endtask

    // the reset cases start with tck idle, so only the reset can clear their registers
    initial begin
        if (!$value$plusargs("cycles=%d", cycle_limit)) $fatal(1, "no +cycles=N limit given");
        step_bits = $bits(running.step);
        count_bits = $bits(running.count);
        if (step_bits != 3 || count_bits == 0) $fatal(1, "expected a 3-bit state and a counter, found %0d and %0d bits", step_bits, count_bits);
        #1 sample_all();

        // an unknown state may be any code, so each code is forced with test low and tck idle.
        // the bits are forced one by one, because icarus takes no cast to the sequencer's enum.
        for (int code = 0; code < 8; code++) begin
            forced_step = code[2:0];
            force idle_low.step[0] = forced_step[0];
            force idle_low.step[1] = forced_step[1];
            force idle_low.step[2] = forced_step[2];
            #1 sample($sformatf("power-up in code %0d, tck idle", code), idle_low_out, 1'b1);
            release idle_low.step[0];
            release idle_low.step[1];
            release idle_low.step[2];
        end
        wait_clocks(2);

        low_rst_n = 1'b0;
        high_rst_n = 1'b0;
        #1 low_after_reset = 1'b1;
        high_after_reset = 1'b1;
        sample_all();
        wait_clocks(1);
        low_clock_on = 1'b1;
        high_clock_on = 1'b1;
        wait_clocks(3);
        low_rst_n = 1'b1;
        high_rst_n = 1'b1;
        wait_clocks(10);

        running_test = 1'b1;
        low_test = 1'b1;
        wait_clocks(80);

        high_rst_n = 1'b0;
        #1 sample_all();
        wait_clocks(2);
        high_rst_n = 1'b1;
        wait_clocks(80);

        $display("summary: checks %0d unknown %0d", checks, unknown);
        $finish;
    end
endmodule
