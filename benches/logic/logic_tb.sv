`timescale 1ps/1fs

module logic_tb;

    localparam real REF_HALF_PS = 3200.0;
    localparam real RATE_BOUND_HZ = 11.2e9;
    localparam real RESET_PS = 100000.0;
    localparam real SETTLE_AFTER_FAIL_PS = 2000000.0;

    // case settings
    integer expect_cause = 0;
    integer prbs_order = 7;
    integer words_wanted = 256;
    integer idle_state = -1;
    real limit_ps = 40.0e6;
    real idle_ps = 0.0;
    real idle_delay_ps = 0.0;
    real trained_idle_ps = 0.0;
    real ref_phase_ps = 0.0;
    real wake_limit_ps = 500.0e3;
    real pull_within_hz = 0.0;
    real bit_rate_hz = 10.0e9;
    real clk4_delay_ps = 0.0;
    integer code_min [0:7];
    integer code_max [0:7];

    logic ref_clk = 1'b0;
    logic rst_n;
    logic idle = 1'b0;

    logic        clk4;
    logic [31:0] bus;
    logic [1:0]  gray;
    logic        align;
    logic [5:0]  trim_a, trim_b, h1;
    logic        h1_sign, cal_zero, cal_a, cal_b;
    logic [6:0]  band;
    logic        vi_enable;
    logic [1:0]  vi_gain;
    logic        pump_up, pump_down, preset;
    logic [1:0]  quad;
    logic [4:0]  delay;
    logic        pd;
    logic [63:0] word;
    logic        word_clk;
    logic [5:0]  reg_addr = 6'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_rdata;
    logic        locked, trained, train_fail;
    logic [3:0]  fail_cause;

    // clk4 can reach the logic late, as through its clock tree, while gray goes straight to the
    // synchronisers, so that a ref_clk edge can fall between the state's change and the count's
    logic clk4_late = 1'b0;
    wire  clk4_logic = (clk4_delay_ps > 0.0) ? clk4_late : clk4;

    always @(clk4)
        clk4_late <= #(clk4_delay_ps) clk4;

    rx_logic dut (
        .ref_clk, .rst_n, .idle, .clk4(clk4_logic), .bus, .gray, .align,
        .trim_a, .trim_b, .h1, .h1_sign, .cal_zero, .cal_a, .cal_b, .band, .vi_enable, .vi_gain,
        .pump_up, .pump_down, .preset, .quad, .delay, .pd, .word, .word_clk,
        .reg_addr, .reg_wdata, .reg_write, .reg_rdata, .locked, .trained, .train_fail, .fail_cause
    );

    lane_model lane (
        .trim_a, .trim_b, .h1, .h1_sign, .cal_zero, .cal_a, .cal_b, .band, .vi_enable, .vi_gain,
        .pump_up, .pump_down, .preset, .quad, .delay, .pd, .clk4, .bus, .gray, .align
    );

    wire [3:0] sequencer_state = `SEQUENCER_STATE;
    wire [43:0] codes = {trim_a, trim_b, h1, h1_sign, band, vi_gain, quad, delay, cal_zero, cal_a, cal_b};

    // results
    integer misses = 0;
    integer words_checked = 0;
    integer word_errors = 0;
    integer runts = 0;
    integer idle_code_changes = 0;
    integer idle_order_faults = 0;
    real ring_max_hz = 0.0;
    real cold_start_ps = -1.0;
    real wake_ps = -1.0;
    real pull_error_hz = -1.0;
    realtime reset_release = 0;
    logic idle_done = 1'b0;
    logic finished = 1'b0;

    task automatic miss(input string text);
        misses = misses + 1;
        $display("tb miss = %s", text);
    endtask

    // self-synchronising prbs check of the word stream, word[0] first in time
    logic checking = 1'b0;
    logic [30:0] history = '0;
    integer history_bits = 0;
    integer clean_run = 0;

    task automatic check_word(input logic [63:0] value);
        integer i;
        integer errors;
        logic expected;
        errors = 0;
        for (i = 0; i < 64; i = i + 1) begin
            expected = (prbs_order == 31) ? (history[27] ^ history[30]) : (history[5] ^ history[6]);
            if (history_bits >= prbs_order && value[i] !== expected)
                errors = errors + 1;
            history = {history[29:0], value[i]};
            if (history_bits < 31)
                history_bits = history_bits + 1;
        end
        // an all-zero word meets either recurrence, so it counts as wholly wrong
        if (value == '0)
            errors = 64;
        if (history_bits >= prbs_order) begin
            words_checked = words_checked + 1;
            word_errors = word_errors + errors;
            clean_run = (errors == 0) ? clean_run + 1 : 0;
        end
    endtask

    always @(negedge word_clk)
        if (checking)
            check_word(word);

    // word_clk runts, judged one clk4 period late against the periods on both sides
    realtime clk4_rise = 0;
    realtime clk4_period = 0;
    realtime word_clk_edge = 0;
    realtime pending_width = 0;
    realtime period_before = 0;

    always @(posedge clk4) begin
        if (clk4_rise > 0 && $realtime - clk4_rise < 20000) begin
            if (pending_width > 0) begin
                if (pending_width < 0.9 * ((period_before < $realtime - clk4_rise) ? period_before : $realtime - clk4_rise))
                    runts = runts + 1;
                pending_width = 0;
            end
            clk4_period = $realtime - clk4_rise;
        end
        clk4_rise = $realtime;
    end

    always @(word_clk) begin
        if (word_clk_edge > 0 && clk4_period > 0) begin
            if (pending_width > 0 && pending_width < 0.9 * period_before)
                runts = runts + 1;
            pending_width = $realtime - word_clk_edge;
            period_before = clk4_period;
        end
        word_clk_edge = $realtime;
        if (pd === 1'b1)
            idle_order_faults = idle_order_faults + 1;
    end

    // idle entry order and kept codes
    logic [43:0] codes_at_pd;

    // vi_enable must be low for a ref_clk cycle and word_clk stopped low before pd rises
    realtime vi_enable_fall = 0;

    always @(negedge vi_enable)
        vi_enable_fall = $realtime;

    always @(posedge pd) begin
        codes_at_pd = codes;
        if (vi_enable !== 1'b0 || $realtime - vi_enable_fall < 2.0 * REF_HALF_PS)
            idle_order_faults = idle_order_faults + 1;
        if (word_clk !== 1'b0 || (clk4_period > 0 && $realtime - word_clk_edge < 1.5 * clk4_period))
            idle_order_faults = idle_order_faults + 1;
    end

    always @(codes)
        if (pd === 1'b1 && idle === 1'b1 && codes !== codes_at_pd)
            idle_code_changes = idle_code_changes + 1;

    always @(vi_enable, pump_up, pump_down, preset)
        if (pd === 1'b1 && idle === 1'b1 && (vi_enable !== 1'b0 || pump_up !== 1'b0 || pump_down !== 1'b0 || preset !== 1'b0))
            idle_order_faults = idle_order_faults + 1;

    // converter rate bound and the pull's residual
    always @(lane.ring_hz)
        if (lane.ring_hz > ring_max_hz)
            ring_max_hz = lane.ring_hz;

    // the same at the first closing after an idle that follows training, where only the preset and
    // the replayed pump time can have set the filter
    real wake_pull_error_hz = -1.0;
    logic woken = 1'b0;

    always @(posedge vi_enable) begin
        if (pull_error_hz < 0.0 && rst_n === 1'b1)
            pull_error_hz = (lane.ring_hz > bit_rate_hz) ? lane.ring_hz - bit_rate_hz : bit_rate_hz - lane.ring_hz;
        if (woken && wake_pull_error_hz < 0.0)
            wake_pull_error_hz = (lane.ring_hz > bit_rate_hz) ? lane.ring_hz - bit_rate_hz : bit_rate_hz - lane.ring_hz;
    end

    // a second idle can arrive during the wake from the first, so wake is timed from the last
    realtime idle_release = 0;

    always @(negedge idle)
        idle_release = $realtime;

    // idle at a sequencer state
    initial begin
        #1;
        if (idle_state >= 0) begin
            wait (rst_n === 1'b1 && sequencer_state == idle_state[3:0]);
            #(idle_delay_ps);
            idle = 1'b1;
            #(idle_ps);
            idle = 1'b0;
            idle_done = 1'b1;
        end
    end

    task automatic check_codes;
        integer i;
        integer value;
        string names [0:7];
        names = '{"trim_a", "trim_b", "h1", "h1_sign", "band", "vi_gain", "quad", "delay"};
        for (i = 0; i < 8; i = i + 1) begin
            case (i)
                0: value = trim_a;
                1: value = trim_b;
                2: value = h1;
                3: value = h1_sign;
                4: value = band;
                5: value = vi_gain;
                6: value = quad;
                default: value = delay;
            endcase
            if (code_min[i] >= 0 && (value < code_min[i] || value > code_max[i]))
                miss($sformatf("%s = %0d, outside %0d to %0d", names[i], value, code_min[i], code_max[i]));
        end
    endtask

    task automatic start_check;
        history_bits = 0;
        clean_run = 0;
        checking = 1'b1;
        lane.check_word = 1'b1;
    endtask

    task automatic stop_check;
        checking = 1'b0;
        lane.check_word = 1'b0;
    endtask

    task automatic words(input integer count);
        integer target;
        target = words_checked + count;
        while (words_checked < target && trained === 1'b1 && train_fail !== 1'b1)
            @(negedge word_clk);
        if (words_checked < target)
            miss($sformatf("trained fell or train_fail rose after %0d of %0d words", count - (target - words_checked), count));
    endtask

    // register port, read on word_clk
    task automatic read_register(input logic [5:0] address, output logic [15:0] value);
        @(negedge word_clk) reg_addr = address;
        @(negedge word_clk) value = reg_rdata;
    endtask

    task automatic write_register(input logic [5:0] address, input logic [15:0] value);
        @(negedge word_clk) begin
            reg_addr = address;
            reg_wdata = value;
            reg_write = 1'b1;
        end
        @(negedge word_clk) reg_write = 1'b0;
    endtask

    task automatic check_registers;
        logic [15:0] value;
        logic use_prbs31;

        use_prbs31 = (prbs_order == 31);
        read_register(rx_pkg::REG_STATUS, value);
        if (value[2:0] !== 3'b011 || value[3 +: 4] !== 4'd0 || value[7 +: 4] !== rx_pkg::SEQ_TRAINED
            || value[13] !== use_prbs31 || value[11 + use_prbs31] !== 1'b1)
            miss($sformatf("status register %h", value));
        read_register(rx_pkg::REG_TRIM, value);
        if (value !== {2'b0, trim_b, 2'b0, trim_a})
            miss($sformatf("trim register %h against trim_a %0d, trim_b %0d", value, trim_a, trim_b));
        read_register(rx_pkg::REG_H1, value);
        if (value !== {7'b0, h1_sign, 2'b0, h1})
            miss($sformatf("h1 register %h against h1 %0d, h1_sign %0d", value, h1, h1_sign));
        read_register(rx_pkg::REG_BAND, value);
        if (value !== {6'b0, vi_gain, 1'b0, band})
            miss($sformatf("band register %h against band %0d, vi_gain %0d", value, band, vi_gain));
        read_register(rx_pkg::REG_PHASE, value);
        if (value !== {6'b0, quad, 3'b0, delay})
            miss($sformatf("phase register %h against quad %0d, delay %0d", value, quad, delay));
        read_register(use_prbs31 ? rx_pkg::REG_ERRORS31 : rx_pkg::REG_ERRORS7, value);
        if (value !== 16'd0)
            miss($sformatf("the logic's own PRBS%0d checker counted %0d errors", prbs_order, value));
    endtask

    task automatic trained_case;
        logic [43:0] kept;

        wait (trained === 1'b1 || train_fail === 1'b1);
        if (train_fail === 1'b1) begin
            miss($sformatf("train_fail with cause %0d", fail_cause));
            return;
        end
        if (idle_state >= 0 && !idle_done && trained_idle_ps == 0.0)
            miss("training ended before the idle state was entered");
        cold_start_ps = $realtime - reset_release;
        check_codes();
        // the logic's checkers count from reset, so their errors are cleared once trained
        write_register((prbs_order == 31) ? rx_pkg::REG_ERRORS31 : rx_pkg::REG_ERRORS7, 16'd0);
        start_check();
        words(words_wanted);
        check_registers();
        if (trained_idle_ps == 0.0)
            return;

        // idle after training, then wake on the kept codes
        stop_check();
        kept = codes;
        idle = 1'b1;
        #(trained_idle_ps);
        idle = 1'b0;
        woken = 1'b1;
        begin : wake
            wait (pd === 1'b0);
            @(negedge word_clk);
            while (!(trained === 1'b1 && locked === 1'b1) && train_fail !== 1'b1)
                @(negedge word_clk);
            if (train_fail === 1'b1) begin
                miss($sformatf("train_fail with cause %0d after wake", fail_cause));
                return;
            end
            start_check();
            while (clean_run < 4 && trained === 1'b1)
                @(negedge word_clk);
            wake_ps = $realtime - idle_release;
        end
        if (wake_ps > wake_limit_ps)
            miss($sformatf("wake took %0.1f ns", wake_ps / 1000.0));
        if (codes !== kept)
            miss("codes after wake differ from those at idle entry");
        words(words_wanted);
    endtask

    logic failure_seen = 1'b0;
    logic failure_broken = 1'b0;

    always @(negedge train_fail, posedge trained, fail_cause)
        if (failure_seen)
            failure_broken = 1'b1;

    task automatic failing_case;
        wait (trained === 1'b1 || train_fail === 1'b1);
        if (trained === 1'b1) begin
            miss("trained where a failure was expected");
            return;
        end
        #(4.0 * REF_HALF_PS);
        failure_seen = 1'b1;
        #(SETTLE_AFTER_FAIL_PS);
        if (failure_broken || trained !== 1'b0 || train_fail !== 1'b1)
            miss("train_fail or its cause did not hold, or trained rose, after the failure");
        if (fail_cause != expect_cause[3:0])
            miss($sformatf("fail_cause %0d, expected %0d", fail_cause, expect_cause));
    endtask

    task automatic finish_case(input logic timed_out);
        if (finished)
            return;
        finished = 1'b1;
        if (timed_out)
            miss($sformatf("no outcome within %0.1f us", limit_ps / 1.0e6));
        if (pending_width > 0 && pending_width < 0.9 * period_before)
            runts = runts + 1;
        if (runts != 0)
            miss($sformatf("%0d runts on word_clk", runts));
        if (word_errors != 0)
            miss($sformatf("%0d bit errors in %0d words", word_errors, words_checked));
        if (idle_code_changes != 0)
            miss($sformatf("%0d code changes during idle", idle_code_changes));
        if (idle_order_faults != 0)
            miss($sformatf("%0d faults of idle order around pd", idle_order_faults));
        if (ring_max_hz > RATE_BOUND_HZ)
            miss($sformatf("ring reached %0.4f GHz", ring_max_hz / 1.0e9));
        if (lane.assertion_failures != 0)
            miss($sformatf("%0d model assertions failed", lane.assertion_failures));
        if (idle_state >= 0 && !idle_done)
            miss($sformatf("sequencer state %0d never entered", idle_state));
        if (pull_within_hz > 0.0 && woken && wake_pull_error_hz > pull_within_hz)
            miss($sformatf("ring %0.2f MHz from the bit rate at the closing after wake", wake_pull_error_hz / 1.0e6));
        if (pull_within_hz > 0.0 && pull_error_hz < 0.0)
            miss("vi_enable never rose, so the pull never ended");
        else if (pull_within_hz > 0.0 && pull_error_hz > pull_within_hz)
            miss($sformatf("ring %0.2f MHz from the bit rate after the pull", pull_error_hz / 1.0e6));

        $display("tb trained = %0d", trained === 1'b1);
        $display("tb train_fail = %0d", train_fail === 1'b1);
        $display("tb fail_cause = %0d", fail_cause);
        if (cold_start_ps >= 0.0)
            $display("tb cold_start_us = %0.4f", cold_start_ps / 1.0e6);
        if (wake_ps >= 0.0)
            $display("tb wake_ns = %0.2f", wake_ps / 1000.0);
        if (pull_error_hz >= 0.0)
            $display("tb pull_error_mhz = %0.3f", pull_error_hz / 1.0e6);
        if (wake_pull_error_hz >= 0.0)
            $display("tb wake_pull_error_mhz = %0.3f", wake_pull_error_hz / 1.0e6);
        $display("tb words_checked = %0d", words_checked);
        $display("tb word_errors = %0d", word_errors);
        $display("tb runts = %0d", runts);
        $display("tb idle_code_changes = %0d", idle_code_changes);
        $display("tb idle_order_faults = %0d", idle_order_faults);
        $display("tb ring_max_ghz = %0.5f", ring_max_hz / 1.0e9);
        $display("tb assertion_failures = %0d", lane.assertion_failures);
        $display("tb result = %s", (misses == 0) ? "pass" : "fail");
        $finish;
    endtask

    function automatic real plus_real(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value))
            return value;
        return fallback;
    endfunction

    initial begin : main
        integer i;
        integer bound;
        string names [0:7];
        names = '{"trim_a", "trim_b", "h1", "h1_sign", "band", "vi_gain", "quad", "delay"};
        void'($value$plusargs("expect_cause=%d", expect_cause));
        void'($value$plusargs("prbs=%d", prbs_order));
        void'($value$plusargs("words=%d", words_wanted));
        void'($value$plusargs("idle_state=%d", idle_state));
        limit_ps = plus_real("limit_ns", limit_ps / 1000.0) * 1000.0;
        idle_ps = plus_real("idle_ns", 0.0) * 1000.0;
        idle_delay_ps = plus_real("idle_delay_ns", 0.0) * 1000.0;
        trained_idle_ps = plus_real("trained_idle_ns", 0.0) * 1000.0;
        ref_phase_ps = plus_real("ref_phase_ps", 0.0);
        wake_limit_ps = plus_real("wake_limit_ns", wake_limit_ps / 1000.0) * 1000.0;
        pull_within_hz = plus_real("pull_within_mhz", 0.0) * 1.0e6;
        bit_rate_hz = plus_real("bit_rate_hz", bit_rate_hz);
        clk4_delay_ps = plus_real("clk4_delay_ps", 0.0);
        for (i = 0; i < 8; i = i + 1) begin
            bound = -1;
            void'($value$plusargs({names[i], "_min=%d"}, bound));
            code_min[i] = bound;
            bound = -1;
            void'($value$plusargs({names[i], "_max=%d"}, bound));
            code_max[i] = bound;
        end
        if (prbs_order != 7 && prbs_order != 31)
            $fatal(1, "prbs order %0d", prbs_order);

        // from x so that the asynchronous resets see a falling edge at time zero
        rst_n = 1'b0;

        fork
            begin
                #(ref_phase_ps);
                forever #(REF_HALF_PS) ref_clk = ~ref_clk;
            end
        join_none

        #(RESET_PS);
        rst_n = 1'b1;
        reset_release = $realtime;
        ring_max_hz = lane.ring_hz;

        fork
            begin
                #(limit_ps);
                finish_case(1'b1);
            end
            begin
                if (expect_cause == 0)
                    trained_case();
                else
                    failing_case();
                finish_case(1'b0);
            end
        join_any
    end

endmodule
