// Avert logic smoke bench

`timescale 1ps / 1fs

module smoke_bench;

    localparam real REF_PERIOD = 6666.667;
    localparam real FINE_STEP  = 21.0e-6;
    localparam int  ONE_STEP   = 2880;

    // Ports
    logic        clk_div = 1'b0;
    logic        ref_in = 1'b0;
    logic        resetb = 1'b0;
    logic        enable = 1'b0;
    logic        sclk = 1'b0;
    logic        csb = 1'b1;
    logic        mosi = 1'b0;
    logic [63:0] therm = '0;
    logic        sign = 1'b0;
    logic        done = 1'b0;
    logic        up = 1'b0;
    logic        down = 1'b0;
    logic        mod_bit = 1'b0;
    logic        timeout = 1'b0;
    logic        miso;
    logic [5:0]  bank;
    logic [8:0]  fine;
    logic        align;
    logic        bridge_drive;
    logic        phase0;
    logic        phase1;
    logic        mod_clk;
    logic        bandgap_enable;
    logic [2:0]  mode;
    logic        locked;
    logic [7:0]  word;
    logic        saturated;
    logic [15:0] reading;
    logic        reading_valid;
    logic [1:0]  dither_level;

    // Register contents written at each start
    logic        start_locked = 1'b0;
    logic        stored_valid = 1'b0;
    logic        calibrate = 1'b0;
    logic        dither = 1'b1;
    logic [5:0]  stored_bank = 6'd32;
    logic [8:0]  stored_fine = 9'd256;
    logic [15:0] stored_setpoint = 16'd16384;
    logic [4:0]  gain_p_mant = 5'd26;
    logic [3:0]  gain_p_shift = 4'd4;
    logic [4:0]  gain_i_mant = 5'd18;
    logic [3:0]  gain_i_shift = 4'd11;
    logic [4:0]  fll_mant = 5'd29;
    logic [3:0]  fll_shift = 4'd8;
    logic [4:0]  fll_holdover_mant = 5'd29;
    logic [3:0]  fll_holdover_shift = 4'd10;
    logic [7:0]  p_limit = 8'd47;
    logic [8:0]  bank_step_fine = 9'd168;
    logic [15:0] bank_half_step = 16'd46;
    logic [5:0]  lock_offset = 6'd10;

    avert_logic dut (.*);

    // Bench state
    int  passed = 0;
    int  failed = 0;
    bit  loop_model = 1'b0;
    bit  reference_running = 1'b0;
    bit  modulator_model = 1'b0;
    real reference_period = REF_PERIOD;
    real frequency_offset = 0.0;
    real bank_step = 0.0035;
    real last_reference = 0.0;
    real reading_mean = 0.5;
    real sensitivity = 0.8;
    int  restart_count = 0;
    int  timeouts = 0;
    string vcd_file = "";
    real reference_delay = 0.0;
    real tdc_step = 7.0;
    bit  recording = 1'b0;
    int  comparison_levels[$];
    int  comparison_words[$];
    real comparison_phases[$];
    int  decoded_words[$];
    bit  decoded_saturated[$];

    task automatic check(input string label, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s: %s", label, detail);
        end else begin
            failed++;
            $display("FAIL %s: %s", label, detail);
        end
    endtask

    // Reference clock
    initial begin
        real delay;
        forever begin
            if (reference_running) begin
                // Take the jump before the wait, so one set during it moves the next edge
                delay = reference_delay;
                reference_delay = 0.0;
                #(reference_period / 2.0 + delay) ref_in = 1'b1;
                last_reference = $realtime;
                #(reference_period / 2.0) ref_in = 1'b0;
            end else begin
                ref_in = 1'b0;
                #(REF_PERIOD / 4.0);
            end
        end
    end

    // Divided DCO clock, either fixed or following the codes
    function automatic real dco_ratio();
        return 1.0 + frequency_offset + (real'(fine) - 256.0) * FINE_STEP
               + (real'(bank) - 32.0) * bank_step;
    endfunction

    initial begin
        real half;
        forever begin
            half = loop_model ? REF_PERIOD / 2.0 / dco_ratio() : REF_PERIOD / 2.0;
            #half clk_div = 1'b1;

            // Read the code after the edge's update, as the DCO follows it at once
            #0.001;
            half = loop_model ? REF_PERIOD / 2.0 / dco_ratio() : REF_PERIOD / 2.0;
            #(half - 0.001) clk_div = 1'b0;

            // Hold the low phase while align is armed and restart with a
            // rising edge 150 ps after the reference, or after 50 ns with a timeout
            if (loop_model && align) begin
                fork : hold
                    begin
                        @(posedge ref_in);
                        #150.0;
                    end
                    begin
                        #50000.0;
                        timeout = 1'b1;
                        timeouts++;
                    end
                join_any
                disable hold;
                restart_count++;
                clk_div = 1'b1;
                half = REF_PERIOD / 2.0 / dco_ratio();
                #half clk_div = 1'b0;
            end
        end
    end

    // End a divider timeout after three cycles
    always @(posedge timeout) begin
        repeat (3) @(posedge clk_div);
        timeout = 1'b0;
    end

    // Phase detector and TDC model. The reference dither cell delays the
    // reference edge by a quarter TDC step per level, so a later reference
    // lowers the word. The level is the one held at the comparison's edge.
    always @(posedge clk_div) begin
        real now;
        real lead;
        real lag;
        real delay;
        real phase;
        int  codes;
        int  level;
        now = $realtime;
        level = dither_level;
        if (loop_model && reference_running) begin
            delay = real'(level) * tdc_step / 4.0;
            lead = now - last_reference;
            lag  = last_reference + reference_period - now;
            phase = (lead - delay <= lag + delay) ? lead - delay : -(lag + delay);
            codes = $rtoi(((phase < 0.0) ? -phase : phase) / tdc_step + 0.5);
            if (recording) begin
                comparison_levels.push_back(level);
                comparison_words.push_back((phase < 0.0) ? -codes : codes);
                comparison_phases.push_back(((lead <= lag) ? lead : -lag) / tdc_step);
            end
            #2000.0;
            sign  = (phase >= 0.0);
            therm = (codes >= 64) ? '1 : (64'd1 << codes) - 64'd1;
            down  = 1'b0;
        end else if (loop_model) begin
            down = 1'b1;
        end
    end

    // Corrected words, read just after each rising edge while recording
    always @(posedge clk_div) begin
        if (recording) begin
            #1.0;
            decoded_words.push_back($signed(dut.word_quarter));
            decoded_saturated.push_back(saturated);
        end
    end

    // Converter strobe after each new word
    always @(therm or sign) begin
        #100.0 done = 1'b1;
        #500.0 done = 1'b0;
    end

    // Second-order bridge modulator model, read on mod_clk
    real integrator1 = 0.0;
    real integrator2 = 0.0;
    always @(posedge mod_clk) begin
        real x;
        real feedback;
        if (modulator_model) begin
            x = reading_mean + sensitivity * (dco_ratio() - 1.0);
            feedback = mod_bit ? 1.0 : 0.0;
            integrator1 = integrator1 + x - feedback;
            integrator2 = integrator2 + integrator1 - feedback;
            #500.0 mod_bit = (integrator2 >= 0.0);
        end
    end

    // Drive one TDC word between rising edges
    task automatic apply_word(input int value);
        @(negedge clk_div);
        sign  = (value >= 0);
        therm = (value >= 64 || value <= -64) ? '1
              : (64'd1 << ((value < 0) ? -value : value)) - 64'd1;
    endtask

    // One SPI frame, MSB first, data read on miso
    task automatic spi_frame(input bit read, input logic [6:0] address, input logic [15:0] data,
                             output logic [15:0] received);
        logic [23:0] frame;
        frame = {read, address, data};
        received = '0;
        csb = 1'b0;
        for (int i = 23; i >= 0; i--) begin
            mosi = frame[i];
            #10000.0 sclk = 1'b1;
            if (i < 16)
                received = {received[14:0], miso};
            #10000.0 sclk = 1'b0;
        end
        #10000.0 csb = 1'b1;
        mosi = 1'b0;
        #10000.0;
    endtask

    task automatic spi_write(input logic [6:0] address, input logic [15:0] data);
        logic [15:0] ignored;
        spi_frame(1'b0, address, data, ignored);
    endtask

    task automatic spi_read(input logic [6:0] address, output logic [15:0] data);
        spi_frame(1'b1, address, 16'd0, data);
    endtask

    // Write every register with enable low
    task automatic configure();
        spi_write(7'h00, {12'd0, dither, calibrate, stored_valid, start_locked});
        spi_write(7'h01, stored_setpoint);
        spi_write(7'h02, {1'b0, stored_bank, stored_fine});
        spi_write(7'h03, {4'd0, gain_p_shift, 3'd0, gain_p_mant});
        spi_write(7'h04, {4'd0, gain_i_shift, 3'd0, gain_i_mant});
        spi_write(7'h05, {4'd0, fll_shift, 3'd0, fll_mant});
        spi_write(7'h06, {4'd0, fll_holdover_shift, 3'd0, fll_holdover_mant});
        spi_write(7'h07, {8'd0, p_limit});
        spi_write(7'h08, {7'd0, bank_step_fine});
        spi_write(7'h09, bank_half_step);
        spi_write(7'h0A, {10'd0, lock_offset});
    endtask

    task automatic start(input bit locked_start);
        enable = 1'b0;
        resetb = 1'b0;
        start_locked = locked_start;
        repeat (3) @(posedge clk_div);
        #100.0;
        resetb = 1'b1;
        configure();
        @(negedge clk_div);
        enable = 1'b1;
        repeat (4) @(posedge clk_div);
    endtask

    function automatic int signed_word();
        return $signed(word);
    endfunction

    // Register file over SPI
    task automatic register_cases();
        logic [15:0] value;
        $display("-- registers");
        loop_model = 1'b0;
        reference_running = 1'b0;
        enable = 1'b0;
        resetb = 1'b1;
        #1000.0 resetb = 1'b0;
        #1000.0 resetb = 1'b1;

        // Deselect once after power-up, as a host does
        csb = 1'b0;
        #1000.0 csb = 1'b1;
        #1000.0;
        spi_read(7'h02, value);
        check("codes reset value", value == {1'b0, 6'd32, 9'd256}, $sformatf("read %0h", value));
        spi_read(7'h07, value);
        check("P limit reset value", value == 16'd24, $sformatf("read %0d", value));
        spi_read(7'h00, value);
        check("control resets with calibrate and dither on", value == 16'b1100, $sformatf("read %0b", value));
        spi_read(7'h0A, value);
        check("lock offset reset value", value == 16'd10, $sformatf("read %0d", value));
        spi_write(7'h01, 16'hA5C3);
        spi_read(7'h01, value);
        check("setpoint written and read back", value == 16'hA5C3 && dut.stored_setpoint == 16'hA5C3,
              $sformatf("read %0h", value));
        spi_write(7'h02, {1'b0, 6'd45, 9'd300});
        check("codes follow the register while off", bank == 6'd45 && fine == 9'd300,
              $sformatf("bank %0d fine %0d", bank, fine));
        enable = 1'b1;
        repeat (8) @(posedge clk_div);
        spi_read(7'h10, value);
        check("status shows Acquire", value[2:0] == 3'd1 && !value[3], $sformatf("status %0b", value));
        spi_write(7'h01, 16'h1234);
        spi_read(7'h01, value);
        check("write ignored with enable high", value == 16'hA5C3, $sformatf("read %0h", value));
        enable = 1'b0;
    endtask

    // Thermometer decoding
    task automatic decoder_cases();
        logic [63:0] pattern;
        $display("-- decoder");
        loop_model = 1'b0;
        reference_running = 1'b0;
        start(1'b0);

        apply_word(17);
        repeat (2) @(posedge clk_div);
        #1.0 check("decoder +17", signed_word() == 17 && !saturated, $sformatf("word %0d", signed_word()));

        apply_word(-33);
        repeat (2) @(posedge clk_div);
        #1.0 check("decoder -33", signed_word() == -33 && !saturated, $sformatf("word %0d", signed_word()));

        apply_word(0);
        repeat (2) @(posedge clk_div);
        #1.0 check("decoder 0", signed_word() == 0 && !saturated, $sformatf("word %0d", signed_word()));

        apply_word(64);
        repeat (2) @(posedge clk_div);
        #1.0 check("decoder full scale", signed_word() == 64 && saturated, $sformatf("word %0d sat %0b", signed_word(), saturated));

        // Ten ones with a bubble below and a stray one above the edge
        @(negedge clk_div);
        pattern = (64'd1 << 10) - 64'd1;
        pattern[4] = 1'b0;
        pattern[11] = 1'b1;
        therm = pattern;
        sign = 1'b0;
        repeat (2) @(posedge clk_div);
        #1.0 check("decoder bubbles", signed_word() == -10 && !saturated, $sformatf("word %0d", signed_word()));

        // A PFD output still high at mid-cycle
        apply_word(3);
        up = 1'b1;
        repeat (3) @(posedge clk_div);
        #1.0 check("decoder up still high", signed_word() == 64 && saturated, $sformatf("word %0d sat %0b", signed_word(), saturated));
        @(negedge clk_div) up = 1'b0;
        down = 1'b1;
        repeat (3) @(posedge clk_div);
        #1.0 check("decoder down still high", signed_word() == -64 && saturated, $sformatf("word %0d sat %0b", signed_word(), saturated));
        @(negedge clk_div) up = 1'b1;
        repeat (3) @(posedge clk_div);
        #1.0 check("decoder both still high", signed_word() == 0 && saturated, $sformatf("word %0d sat %0b", signed_word(), saturated));
        @(negedge clk_div);
        up = 1'b0;
        down = 1'b0;

        // A short pulse that closes before mid-cycle is not a loss
        apply_word(5);
        @(posedge clk_div);
        up = 1'b1;
        #1000.0 up = 1'b0;
        repeat (2) @(posedge clk_div);
        #1.0 check("decoder short pulse", signed_word() == 5 && !saturated, $sformatf("word %0d sat %0b", signed_word(), saturated));
    endtask

    // Proportional step of the next code update
    task automatic next_p_step(output int value);
        int code;
        @(negedge clk_div);
        code = dut.u_filter.integral_code;
        @(posedge clk_div);
        #1.0 value = int'(fine) - code;
    endtask

    // Test override and filter arithmetic
    task automatic filter_cases();
        int base;
        int step;
        int integral_before;
        int integral_after;
        $display("-- start_locked and filter");
        dither = 1'b0;
        lock_offset = 6'd0;
        loop_model = 1'b0;
        reference_running = 1'b1;
        therm = '0;
        stored_bank = 6'd30;
        stored_fine = 9'd200;
        start(1'b1);
        check("start_locked mode", mode == 3'd4 && locked, $sformatf("mode %0d locked %0b", mode, locked));
        check("start_locked codes", bank == 6'd30 && fine == 9'd200, $sformatf("bank %0d fine %0d", bank, fine));
        check("start_locked no restart", !align && dut.u_filter.integral == {9'd200, 1'b1, 15'd0},
              $sformatf("align %0b integral %0h", align, dut.u_filter.integral));

        // Comparison at edge n, word at the TDC before n+1, code at n+3
        base = fine;
        apply_word(5);
        @(posedge clk_div);
        @(posedge clk_div);
        #1.0 check("P latency, nothing at n+2", fine == base, $sformatf("fine %0d at n+2", fine));
        @(posedge clk_div);
        #1.0 check("P latency, code at n+3", int'(fine) - base == 8, $sformatf("step %0d at n+3", int'(fine) - base));
        next_p_step(step);
        check("P term of +5 codes", step == 8, $sformatf("step %0d, expected round(26 * 5 / 16) = 8", step));
        #1.0 integral_before = dut.u_filter.integral;
        @(posedge clk_div);
        #1.0 integral_after = dut.u_filter.integral;
        check("integral slope of +5 codes", integral_after - integral_before == ONE_STEP,
              $sformatf("slope %0d, expected 18 * 5 * 2^5 = %0d", integral_after - integral_before, ONE_STEP));

        apply_word(-5);
        repeat (5) @(posedge clk_div);
        next_p_step(step);
        check("P term of -5 codes", step == -8, $sformatf("step %0d", step));
        #1.0 integral_before = dut.u_filter.integral;
        @(posedge clk_div);
        #1.0 integral_after = dut.u_filter.integral;
        check("integral slope of -5 codes", integral_after - integral_before == -ONE_STEP,
              $sformatf("slope %0d", integral_after - integral_before));

        apply_word(40);
        repeat (5) @(posedge clk_div);
        #1.0 integral_before = dut.u_filter.integral;
        @(posedge clk_div);
        #1.0 integral_after = dut.u_filter.integral;
        check("integral slope of +40 codes", integral_after - integral_before == 8 * ONE_STEP,
              $sformatf("slope %0d, expected 18 * 40 * 2^5 = %0d", integral_after - integral_before, 8 * ONE_STEP));

        // P limit in every mode
        apply_word(60);
        repeat (4) @(posedge clk_div);
        next_p_step(step);
        check("P limit of 47", step == 47, $sformatf("step %0d for round(26 * 60 / 16) = 98", step));

        // A write with enable high is ignored
        spi_write(7'h07, 16'd20);
        next_p_step(step);
        check("write ignored while enabled", step == 47 && dut.p_limit == 8'd47,
              $sformatf("step %0d, p_limit %0d", step, dut.p_limit));
        p_limit = 8'd20;
        apply_word(0);
        start(1'b1);
        apply_word(60);
        repeat (4) @(posedge clk_div);
        next_p_step(step);
        check("P limit of 20", step == 20, $sformatf("step %0d", step));
        apply_word(-60);
        repeat (4) @(posedge clk_div);
        next_p_step(step);
        check("P limit of -20", step == -20, $sformatf("step %0d", step));
        p_limit = 8'd47;

        // A saturated word in Lock holds the integrator and drops the P term
        apply_word(64);
        repeat (4) @(posedge clk_div);
        next_p_step(step);
        #1.0 integral_before = dut.u_filter.integral;
        @(posedge clk_div);
        #1.0 integral_after = dut.u_filter.integral;
        check("freeze in Lock", integral_after == integral_before && step == 0 && !locked,
              $sformatf("integral change %0d, P %0d, locked %0b", integral_after - integral_before, step, locked));
        apply_word(0);
        repeat (4) @(posedge clk_div);
        stored_bank = 6'd32;
        stored_fine = 9'd256;
        dither = 1'b1;
        lock_offset = 6'd10;
    endtask

    // Bank re-centring and clamps in Lock
    task automatic code_cases();
        int last_bank;
        int last_fine;
        bit joint;
        $display("-- re-centring and clamps");
        dither = 1'b0;
        lock_offset = 6'd0;
        loop_model = 1'b0;
        reference_running = 1'b1;
        therm = '0;

        // The bank and fine codes move on the same edge
        stored_bank = 6'd30;
        stored_fine = 9'd490;
        start(1'b1);
        last_bank = bank;
        last_fine = fine;
        joint = 1'b0;
        repeat (6) begin
            @(posedge clk_div);
            #1.0;
            if (bank != last_bank)
                joint = (int'(bank) - last_bank == 1) && (int'(fine) - last_fine == -168);
            last_bank = bank;
            last_fine = fine;
        end
        check("re-centring near the top", bank == 6'd31 && fine == 9'd322 && joint,
              $sformatf("bank %0d fine %0d, joint step %0b", bank, fine, joint));

        stored_bank = 6'd30;
        stored_fine = 9'd20;
        start(1'b1);
        repeat (6) @(posedge clk_div);
        #1.0 check("re-centring near the bottom", bank == 6'd29 && fine == 9'd188,
                   $sformatf("bank %0d fine %0d", bank, fine));

        // With no bank left the fine code clamps
        stored_bank = 6'd63;
        stored_fine = 9'd500;
        start(1'b1);
        apply_word(60);
        repeat (6) @(posedge clk_div);
        #1.0 check("clamp at 511", bank == 6'd63 && fine == 9'd511, $sformatf("bank %0d fine %0d", bank, fine));
        stored_bank = 6'd0;
        stored_fine = 9'd10;
        start(1'b1);
        apply_word(-60);
        repeat (6) @(posedge clk_div);
        #1.0 check("clamp at 0", bank == 6'd0 && fine == 9'd0, $sformatf("bank %0d fine %0d", bank, fine));
        apply_word(0);
        stored_bank = 6'd32;
        stored_fine = 9'd256;
        dither = 1'b1;
        lock_offset = 6'd10;
    endtask

    // Bridge drive, demodulator phases and modulator clock
    task automatic bridge_clock_cases();
        int cycle;
        int drive_rise;
        int phase0_rise;
        int phase1_rise;
        int mod_rise;
        int high_cycles;
        logic [3:0] last;
        $display("-- bridge clocks");
        loop_model = 1'b0;
        start(1'b0);
        drive_rise = -1;
        phase0_rise = -1;
        phase1_rise = -1;
        mod_rise = -1;
        high_cycles = 0;
        last = {bridge_drive, phase0, phase1, mod_clk};
        for (cycle = 0; cycle < 48; cycle++) begin
            @(posedge clk_div);
            #1.0;
            if (bridge_drive && !last[3] && drive_rise < 0) drive_rise = cycle;
            if (drive_rise >= 0 && phase0 && !last[2] && phase0_rise < 0) phase0_rise = cycle;
            if (drive_rise >= 0 && phase1 && !last[1] && phase1_rise < 0) phase1_rise = cycle;
            if (drive_rise >= 0 && mod_clk && !last[0] && mod_rise < 0) mod_rise = cycle;
            if (drive_rise >= 0 && cycle < drive_rise + 16) high_cycles += bridge_drive;
            last = {bridge_drive, phase0, phase1, mod_clk};
        end
        check("bridge_drive duty", high_cycles == 8, $sformatf("%0d of 16 cycles high", high_cycles));
        check("phase0 at 67.5 degrees", phase0_rise - drive_rise == 3, $sformatf("%0d cycles after the drive", phase0_rise - drive_rise));
        check("phase1 at 112.5 degrees", phase1_rise - drive_rise == 5, $sformatf("%0d cycles after the drive", phase1_rise - drive_rise));
        check("mod_clk one cycle before the drive", mod_rise - drive_rise == 15, $sformatf("%0d cycles after the drive", mod_rise - drive_rise));
    endtask

    // Prescaler and reference monitor
    task automatic monitor_cases();
        int cycles;
        $display("-- reference monitor");
        loop_model = 1'b0;
        reference_running = 1'b1;
        reference_period = REF_PERIOD;
        therm = '0;
        start(1'b0);
        cycles = 0;
        while (!dut.u_monitor.qualified && cycles < 2000) begin
            @(posedge clk_div);
            cycles++;
        end
        check("qualifies at 150 MHz", dut.u_monitor.qualified && cycles < 1000,
              $sformatf("after %0d cycles, offset %0d", cycles, $signed(dut.u_monitor.offset)));
        check("offset at 150 MHz", $signed(dut.u_monitor.offset) >= -1 && $signed(dut.u_monitor.offset) <= 1,
              $sformatf("offset %0d", $signed(dut.u_monitor.offset)));

        reference_running = 1'b0;
        cycles = 0;
        while (!dut.u_monitor.lost && cycles < 200) begin
            @(posedge clk_div);
            cycles++;
        end
        check("loss when the reference stops", dut.u_monitor.lost && cycles >= 24 && cycles <= 44,
              $sformatf("after %0d cycles", cycles));
        @(posedge clk_div);
        #1.0 check("qualification dropped", !dut.u_monitor.qualified, "");

        // A reference 10 % fast never qualifies
        reference_period = REF_PERIOD / 1.10;
        reference_running = 1'b1;
        repeat (2000) @(posedge clk_div);
        check("10 % off does not qualify", !dut.u_monitor.qualified,
              $sformatf("offset %0d", $signed(dut.u_monitor.offset)));

        // A reference 5 % slow still qualifies
        reference_period = REF_PERIOD / 0.95;
        repeat (2000) @(posedge clk_div);
        check("5 % off qualifies", dut.u_monitor.qualified,
              $sformatf("offset %0d", $signed(dut.u_monitor.offset)));
        reference_period = REF_PERIOD;
    endtask

    // Closed loop from enable to Lock
    task automatic loop_cases();
        int cycles;
        int worst;
        int restart_before;
        int step;
        int largest_step;
        int fine_last;
        bit saw_acquire;
        bit saw_pull_in;
        int level_outside_lock;
        $display("-- closed loop");
        reference_running = 1'b1;
        frequency_offset = 2.0e-4;
        therm = '0;
        loop_model = 1'b1;
        restart_before = restart_count;
        if (vcd_file != "") begin
            $dumpfile(vcd_file);
            $dumpvars(1, dut);
        end
        start(1'b0);
        saw_acquire = 1'b0;
        saw_pull_in = 1'b0;
        cycles = 0;
        level_outside_lock = 0;
        while (mode != 3'd4 && cycles < 4000) begin
            @(posedge clk_div);
            saw_acquire |= (mode == 3'd1);
            saw_pull_in |= (mode == 3'd3);
            cycles++;
            @(negedge clk_div);
            #1.0 level_outside_lock += (mode != 3'd4 && dither_level != 2'd0);
        end
        check("enable to Lock through Acquire and Pull-in", mode == 3'd4 && saw_acquire && saw_pull_in && locked,
              $sformatf("mode %0d after %0d cycles", mode, cycles));
        check("no reference dither before Lock", level_outside_lock == 0,
              $sformatf("%0d cycles with a level outside Lock", level_outside_lock));
        check("divider restarted once", restart_count - restart_before >= 1 && !align,
              $sformatf("%0d restarts", restart_count - restart_before));

        // Settle and look at the residual phase error
        repeat (1500) @(posedge clk_div);
        worst = 0;
        repeat (300) begin
            @(posedge clk_div);
            if ($signed(word) - 10 > worst) worst = $signed(word) - 10;
            if (10 - $signed(word) > worst) worst = 10 - $signed(word);
        end
        if (vcd_file != "") begin
            $display("recorded the closed-loop ports in %s", vcd_file);
            $finish;
        end
        check("residual phase error about the lock offset of 10 codes", worst <= 4 && mode == 3'd4,
              $sformatf("worst %0d codes, fine %0d", worst, fine));
        check("integrator absorbed +200 ppm", dut.u_filter.integral_code >= 245 && dut.u_filter.integral_code <= 248,
              $sformatf("integral code %0d, expected about 246.5", dut.u_filter.integral_code));

        // A phase jump beyond the TDC range relocks through Pull-in
        restart_before = restart_count;
        reference_delay = 2000.0;
        saw_pull_in = 1'b0;
        cycles = 0;
        while (!(saw_pull_in && mode == 3'd4) && cycles < 3000) begin
            @(posedge clk_div);
            saw_pull_in |= (mode == 3'd3);
            cycles++;
        end
        check("phase jump relocks through Pull-in", saw_pull_in && mode == 3'd4 && restart_count > restart_before,
              $sformatf("mode %0d after %0d cycles, %0d restarts", mode, cycles, restart_count - restart_before));
        repeat (1500) @(posedge clk_div);

        // Reference loss in Lock enters Holdover on the integral code of 16 updates before
        reference_running = 1'b0;
        fine_last = fine;
        largest_step = 0;
        cycles = 0;
        while (mode != 3'd5 && cycles < 200) begin
            @(posedge clk_div);
            step = int'(fine) - fine_last;
            if (step < 0) step = -step;
            if (step > largest_step) largest_step = step;
            fine_last = fine;
            cycles++;
        end
        repeat (20) @(posedge clk_div);
        check("loss in Lock enters Holdover", mode == 3'd5 && !locked,
              $sformatf("mode %0d after %0d cycles", mode, cycles));
        check("restored code and step size", fine >= 244 && fine <= 249 && largest_step <= 47,
              $sformatf("fine %0d, largest step %0d", fine, largest_step));
        down = 1'b0;

        // A divider timeout in Pull-in returns to Acquire on the entry codes
        reference_running = 1'b1;
        start(1'b0);
        cycles = 0;
        while (mode != 3'd3 && cycles < 4000) begin
            @(posedge clk_div);
            cycles++;
        end
        reference_running = 1'b0;
        restart_before = timeouts;
        cycles = 0;
        while (mode != 3'd1 && cycles < 200) begin
            @(posedge clk_div);
            cycles++;
        end
        check("timeout in Pull-in returns to Acquire", mode == 3'd1 && timeouts > restart_before && fine == 9'd256,
              $sformatf("mode %0d after %0d cycles, fine %0d", mode, cycles, fine));
        down = 1'b0;
        loop_model = 1'b0;
        frequency_offset = 0.0;
    endtask

    // Observe one fine update of the FLL
    task automatic fll_update(output int tune_error, output int integral_step);
        int start_value;
        @(posedge dut.u_fll.error_valid);
        #1.0 tune_error = $signed(dut.u_fll.tune_error);
        start_value = dut.u_fll.integral;
        repeat (40) @(posedge clk_div);
        #1.0 integral_step = int'(dut.u_fll.integral) - start_value;
    endtask

    // Bridge decimator and bank verification
    task automatic fll_cases();
        int cycles;
        int readings;
        int update_error;
        int update_step;
        int expected_step;
        $display("-- bridge decimator and FLL");
        loop_model = 1'b0;
        reference_running = 1'b0;
        therm = '0;

        // Read a steady mean
        modulator_model = 1'b1;
        reading_mean = 0.4;
        stored_valid = 1'b0;
        start(1'b0);
        readings = 0;
        while (readings < 3) begin
            @(posedge clk_div);
            if (reading_valid) readings++;
        end
        #1.0 check("reading scale", reading >= 13107 - 200 && reading <= 13107 + 200,
                   $sformatf("reading %0d for a mean of 0.4 (32768 per unit)", reading));

        // Start one bank step off and converge back to the setpoint
        loop_model = 1'b1;
        frequency_offset = 0.0;
        bank_step = 0.02;
        sensitivity = 0.8;
        stored_setpoint = 16'd16384;
        reading_mean = 0.5;
        bank_half_step = 16'd262;
        stored_bank = 6'd34;
        stored_fine = 9'd256;
        stored_valid = 1'b1;
        integrator1 = 0.0;
        integrator2 = 0.0;
        start(1'b0);
        cycles = 0;
        while ((bank != 6'd32 || !dut.u_fll.tracking) && cycles < 12000) begin
            @(posedge clk_div);
            cycles++;
        end
        check("FLL steps two banks back", bank == 6'd32 && dut.u_fll.tracking,
              $sformatf("bank %0d after %0d cycles", bank, cycles));
        repeat (10 * 1024) @(posedge clk_div);
        check("FLL fine integrator near setpoint", fine >= 236 && fine <= 276,
              $sformatf("fine %0d, reading %0d", fine, reading));

        // One fine update after a 0.2 % jump, exact, then one at the limit after 3 %
        frequency_offset = 0.002;
        repeat (2) fll_update(update_error, update_step);
        expected_step = update_error * 29 * 256;
        check("FLL fine step", update_step == expected_step && update_error < -20,
              $sformatf("error %0d, step %0d, expected %0d", update_error, update_step, expected_step));
        frequency_offset = 0.03;
        repeat (2) fll_update(update_error, update_step);
        check("FLL fine step at the limit", update_step == -47 * 65536 && update_error < -600,
              $sformatf("error %0d, step %0d", update_error, update_step));
        frequency_offset = 0.0;
        modulator_model = 1'b0;
        loop_model = 1'b0;
        down = 1'b0;
        stored_valid = 1'b0;
        stored_bank = 6'd32;
        bank_step = 0.0035;
        bank_half_step = 16'd46;
    endtask



    // Wait for a mode, or give up after a number of cycles
    task automatic wait_mode(input logic [2:0] wanted, input int most, output int cycles);
        cycles = 0;
        while (mode != wanted && cycles < most) begin
            @(posedge clk_div);
            cycles++;
        end
    endtask

    // Re-centring of the fine code by the FLL in Acquire
    task automatic recentre_cases();
        int cycles;
        $display("-- re-centring in Acquire");
        loop_model = 1'b1;
        modulator_model = 1'b1;
        reference_running = 1'b0;
        reading_mean = 0.5;
        sensitivity = 0.8;
        bank_step = 0.0035;
        frequency_offset = 0.0;
        stored_bank = 6'd32;
        stored_fine = 9'd500;
        stored_setpoint = 16'd16521;
        stored_valid = 1'b1;
        integrator1 = 0.0;
        integrator2 = 0.0;
        start(1'b0);
        cycles = 0;
        while (!(dut.u_fll.tracking && bank == 6'd33) && cycles < 20000) begin
            @(posedge clk_div);
            cycles++;
        end
        repeat (4) @(posedge clk_div);
        check("FLL re-centres the fine code in Acquire", bank == 6'd33 && fine >= 9'd322 && fine <= 9'd342,
              $sformatf("bank %0d fine %0d after %0d cycles", bank, fine, cycles));
        loop_model = 1'b0;
        modulator_model = 1'b0;
        down = 1'b0;
        stored_valid = 1'b0;
        stored_fine = 9'd256;
        stored_setpoint = 16'd16384;
    endtask

    // Known answers of the decimator and the windows by mode
    task automatic decimator_cases();
        int readings;
        $display("-- decimator windows");
        loop_model = 1'b0;
        modulator_model = 1'b0;
        reference_running = 1'b0;
        therm = '0;
        mod_bit = 1'b1;
        stored_valid = 1'b0;
        start(1'b0);
        readings = 0;
        while (readings < 2) begin
            @(posedge clk_div);
            if (reading_valid) readings++;
        end
        #1.0 check("all ones, 64-bit window in Acquire", reading == 16'd32768 && dut.reading_window == 2'd0,
                   $sformatf("reading %0d window %0d", reading, dut.reading_window));
        start(1'b1);
        readings = 0;
        while (!(reading_valid && dut.reading_window == 2'd2) && readings < 3) begin
            @(posedge clk_div);
            if (reading_valid) readings++;
        end
        #1.0 check("all ones, 256-bit window in Lock", reading == 16'd32768 && dut.reading_window == 2'd2,
                   $sformatf("reading %0d window %0d", reading, dut.reading_window));

        // A mean of 0.3 on the modulator model
        mod_bit = 1'b0;
        modulator_model = 1'b1;
        reading_mean = 0.3;
        sensitivity = 0.0;
        readings = 0;
        while (readings < 3) begin
            @(posedge clk_div);
            if (reading_valid && dut.reading_window == 2'd2) readings++;
        end
        #1.0 check("mean of 0.3 over 256 bits", reading >= 9830 - 8 && reading <= 9830 + 8,
                   $sformatf("reading %0d, expected 9830", reading));
        modulator_model = 1'b0;
        sensitivity = 0.8;
        mod_bit = 1'b0;
    endtask

    // P limit on the step and on its change between updates
    task automatic slew_cases();
        int first;
        int second;
        int third;
        $display("-- P slew limit");
        dither = 1'b0;
        lock_offset = 6'd0;
        loop_model = 1'b0;
        reference_running = 1'b1;
        apply_word(0);
        start(1'b1);
        apply_word(60);
        repeat (6) @(posedge clk_div);
        apply_word(-60);
        @(posedge clk_div);
        next_p_step(first);
        next_p_step(second);
        next_p_step(third);
        check("P change limited between updates", first == 47 && second == 0 && third == -47,
              $sformatf("steps %0d, %0d, %0d", first, second, third));
        apply_word(0);
        dither = 1'b1;
        lock_offset = 6'd10;
    endtask

    // Holdover, its long qualification, the phase build-out and a second loss
    task automatic holdover_cases();
        int cycles;
        int holdover_fine;
        int first_word;
        int worst;
        int update_error;
        int update_step;
        $display("-- holdover");
        reference_running = 1'b1;
        reference_period = REF_PERIOD;
        frequency_offset = 1.0e-4;
        modulator_model = 1'b1;
        reading_mean = 0.5;
        sensitivity = 0.8;
        stored_setpoint = 16'd16384;
        stored_valid = 1'b1;
        loop_model = 1'b1;
        therm = '0;
        start(1'b1);
        repeat (2000) @(posedge clk_div);

        // Loss in Lock
        reference_running = 1'b0;
        wait_mode(3'd5, 400, cycles);
        check("loss in Lock enters Holdover", mode == 3'd5, $sformatf("mode %0d after %0d cycles", mode, cycles));
        down = 1'b0;
        fll_update(update_error, update_step);
        check("Holdover FLL reads 256 bits with its own gain",
              dut.u_fll.window == 2'd2 && update_step == update_error * 29 * 64,
              $sformatf("window %0d, error %0d, step %0d", dut.u_fll.window, update_error, update_step));
        holdover_fine = fine;

        // A reference back 0.3 % off is not followed
        reference_period = REF_PERIOD / 1.003;
        reference_running = 1'b1;
        wait_mode(3'd3, 3 * 4200, cycles);
        check("reference 0.3 % off not qualified in Holdover", mode == 3'd5, $sformatf("mode %0d", mode));

        // A reference back within 200 ppm qualifies over one long window
        reference_period = REF_PERIOD / 1.0002;
        wait_mode(3'd3, 3 * 4200, cycles);
        check("reference within 200 ppm qualifies in Holdover", mode == 3'd3,
              $sformatf("mode %0d after %0d cycles", mode, cycles));
        holdover_fine = fine;
        cycles = 0;
        while ((align || dut.u_sequencer.settle != 3'd0) && cycles < 100) begin
            @(posedge clk_div);
            cycles++;
        end
        #1.0 first_word = $signed(dut.u_filter.build_offset);
        worst = 0;
        repeat (8) begin
            @(posedge clk_div);
            if (int'(fine) - holdover_fine > worst) worst = int'(fine) - holdover_fine;
            if (holdover_fine - int'(fine) > worst) worst = holdover_fine - int'(fine);
        end
        check("first word after the restart held as an offset, less the lock offset",
              first_word >= 4 * (15 - 10) && first_word <= 4 * (25 - 10),
              $sformatf("offset %0d quarter codes", first_word));
        check("return from Holdover is hitless", worst <= 8,
              $sformatf("fine moved by %0d codes at most over 8 updates, a P step of 34 without the offset", worst));
        wait_mode(3'd4, 400, cycles);
        first_word = $signed(dut.u_filter.build_offset);
        repeat (8 * 12) @(posedge clk_div);
        check("offset bled a quarter code every 8 updates",
              first_word - $signed(dut.u_filter.build_offset) >= 11 && first_word - $signed(dut.u_filter.build_offset) <= 13,
              $sformatf("offset %0d, %0d at Lock, after 96 updates, in quarter codes",
                        $signed(dut.u_filter.build_offset), first_word));

        // A second loss during Pull-in after a holdover returns to Holdover on the entry codes
        reference_running = 1'b0;
        wait_mode(3'd5, 400, cycles);
        down = 1'b0;
        reference_period = REF_PERIOD;
        reference_running = 1'b1;
        wait_mode(3'd3, 3 * 4200, cycles);
        holdover_fine = fine;
        cycles = 0;
        while (align && cycles < 100) begin
            @(posedge clk_div);
            cycles++;
        end
        repeat (4) @(posedge clk_div);
        reference_running = 1'b0;
        first_word = dut.integral_code;
        worst = 0;
        cycles = 0;
        while (mode == 3'd3 && cycles < 400) begin
            if (int'(dut.integral_code) - first_word > worst) worst = int'(dut.integral_code) - first_word;
            if (first_word - int'(dut.integral_code) > worst) worst = first_word - int'(dut.integral_code);
            @(posedge clk_div);
            cycles++;
        end
        check("saturated words freeze the filter in Pull-in", worst <= 1,
              $sformatf("integral code moved by %0d before the loss was confirmed after %0d cycles", worst, cycles));
        wait_mode(3'd5, 400, cycles);
        repeat (20) @(posedge clk_div);
        check("loss in Pull-in after Holdover returns to Holdover", mode == 3'd5 && fine == holdover_fine,
              $sformatf("mode %0d after %0d cycles, fine %0d, entry %0d", mode, cycles, fine, holdover_fine));
        down = 1'b0;
        loop_model = 1'b0;
        modulator_model = 1'b0;
        frequency_offset = 0.0;
        reference_period = REF_PERIOD;
        stored_valid = 1'b0;
    endtask

    // Bank search of a new part, then setpoint learning in Lock
    task automatic coarse_cases();
        int cycles;
        bit saw_coarse;
        $display("-- bank search and setpoint learning");
        reference_running = 1'b1;
        frequency_offset = 0.012;
        modulator_model = 1'b1;
        reading_mean = 0.52;
        sensitivity = 0.8;
        loop_model = 1'b1;
        stored_valid = 1'b0;
        stored_bank = 6'd32;
        stored_fine = 9'd256;
        therm = '0;
        start(1'b0);
        saw_coarse = 1'b0;
        cycles = 0;
        while (mode != 3'd4 && cycles < 20000) begin
            @(posedge clk_div);
            saw_coarse |= (mode == 3'd2);
            cycles++;
        end
        check("new part 1.2 % fast locks through Coarse", saw_coarse && mode == 3'd4 && bank >= 6'd28 && bank <= 6'd30,
              $sformatf("mode %0d after %0d cycles, bank %0d fine %0d", mode, cycles, bank, fine));

        // Learn over 16 readings of 256 bits
        cycles = 0;
        while (!dut.learned_valid && cycles < 90000) begin
            @(posedge clk_div);
            cycles++;
        end
        check("setpoint learned in Lock", dut.learned_valid
              && dut.learned_setpoint >= 17039 - 8 && dut.learned_setpoint <= 17039 + 8,
              $sformatf("setpoint %0d after %0d cycles, expected 17039 for a mean of 0.52", dut.learned_setpoint, cycles));
        check("learned codes within half a bank step of mid-range",
              dut.learned_fine >= 256 - 84 && dut.learned_fine <= 256 + 84,
              $sformatf("bank %0d fine %0d", dut.learned_bank, dut.learned_fine));
        loop_model = 1'b0;
        modulator_model = 1'b0;
        frequency_offset = 0.0;
    endtask

    // Lock offset in the filter's arithmetic, with the dither off
    task automatic lock_offset_cases();
        int step;
        int integral_before;
        int integral_after;
        int level_cycles;
        int raised_word;
        int lowered_word;
        int raised_p;
        int lowered_p;
        $display("-- lock offset");
        dither = 1'b0;
        loop_model = 1'b0;
        reference_running = 1'b1;
        stored_bank = 6'd30;
        stored_fine = 9'd200;
        apply_word(0);
        lock_offset = 6'd10;
        start(1'b1);
        apply_word(15);
        repeat (5) @(posedge clk_div);
        next_p_step(step);
        #1.0 integral_before = dut.u_filter.integral;
        @(posedge clk_div);
        #1.0 integral_after = dut.u_filter.integral;
        check("lock offset of +10 codes taken from the word in both paths",
              step == 8 && integral_after - integral_before == ONE_STEP,
              $sformatf("word 15: P step %0d, slope %0d, expected 8 and %0d", step, integral_after - integral_before, ONE_STEP));

        // Saturated words enter both paths as full scale, with no lock offset
        apply_word(64);
        repeat (4) @(posedge clk_div);
        #1.0 raised_word = $signed(dut.u_filter.corrected_quarter);
        raised_p = $signed(dut.u_filter.p_value);
        apply_word(-64);
        repeat (4) @(posedge clk_div);
        #1.0 lowered_word = $signed(dut.u_filter.corrected_quarter);
        lowered_p = $signed(dut.u_filter.p_value);
        check("saturated words of either sign without the lock offset",
              raised_word == 256 && lowered_word == -256 && raised_p == 104 && lowered_p == -104,
              $sformatf("word +64: %0d quarter codes, P %0d; word -64: %0d quarter codes, P %0d; expected 256, 104, -256, -104",
                        raised_word, raised_p, lowered_word, lowered_p));

        lock_offset = 6'b111010;
        start(1'b1);
        apply_word(-1);
        level_cycles = 0;
        repeat (5) begin
            @(negedge clk_div);
            #1.0 level_cycles += (dither_level != 2'd0);
        end
        next_p_step(step);
        #1.0 integral_before = dut.u_filter.integral;
        @(posedge clk_div);
        #1.0 integral_after = dut.u_filter.integral;
        check("lock offset of -6 codes taken from the word in both paths",
              step == 8 && integral_after - integral_before == ONE_STEP,
              $sformatf("word -1: P step %0d, slope %0d, expected 8 and %0d", step, integral_after - integral_before, ONE_STEP));
        repeat (200) begin
            @(negedge clk_div);
            #1.0 level_cycles += (dither_level != 2'd0);
        end
        check("no reference dither in Lock with the field off", mode == 3'd4 && level_cycles == 0,
              $sformatf("%0d cycles with a level, mode %0d", level_cycles, mode));
        apply_word(0);
        repeat (4) @(posedge clk_div);
        lock_offset = 6'd10;
        dither = 1'b1;
        stored_bank = 6'd32;
        stored_fine = 9'd256;
    endtask

    // Mean corrected word in codes over a number of cycles in the closed loop
    task automatic mean_corrected(input int count, output real mean);
        real sum;
        sum = 0.0;
        repeat (count) begin
            @(posedge clk_div);
            #1.0 sum += real'($signed(dut.word_quarter)) / 4.0;
        end
        mean = sum / real'(count);
    endtask

    // Reference dither in the closed loop. The bench's converter sees the
    // reference delayed by the level that the logic held at each comparison.
    task automatic reference_dither_cases();
        localparam int RECORDED = 3000;
        int  used;
        int  compared;
        int  expected;
        int  mismatches[3];
        int  level_counts[4];
        real error;
        real worst_error[3];
        real corrected_error;
        real raw_error;
        real mean;
        $display("-- reference dither");
        reference_running = 1'b1;
        frequency_offset = 1.0e-4;
        loop_model = 1'b1;
        tdc_step = 6.0;
        therm = '0;
        start(1'b1);
        repeat (2000) @(posedge clk_div);

        // Record each comparison's level, raw word and phase, and each corrected word
        comparison_levels.delete();
        comparison_words.delete();
        comparison_phases.delete();
        decoded_words.delete();
        decoded_saturated.delete();
        @(negedge clk_div);
        recording = 1'b1;
        repeat (RECORDED) @(negedge clk_div);
        recording = 1'b0;

        // Compare the word registered at edge e with comparison e - 2, and
        // with the levels of its neighbours, which the test must tell apart
        compared = 0;
        mismatches = '{0, 0, 0};
        worst_error = '{0.0, 0.0, 0.0};
        level_counts = '{0, 0, 0, 0};
        corrected_error = 0.0;
        raw_error = 0.0;
        for (int e = 3; e < decoded_words.size() && e < comparison_words.size(); e++) begin
            used = e - 2;
            if (decoded_saturated[e])
                continue;
            compared++;
            level_counts[comparison_levels[used]]++;
            for (int shift = 1; shift <= 3; shift++) begin
                expected = 4 * comparison_words[used] + comparison_levels[e - shift];
                mismatches[shift - 1] += (decoded_words[e] != expected);
                error = real'(expected) / 4.0 - comparison_phases[used];
                if (error < 0.0) error = -error;
                if (error > worst_error[shift - 1]) worst_error[shift - 1] = error;
            end
            corrected_error += real'(decoded_words[e]) / 4.0 - comparison_phases[used];
            raw_error += real'(comparison_words[used]) - comparison_phases[used];
        end
        corrected_error = corrected_error / real'(compared);
        raw_error = raw_error / real'(compared);
        check("level sequence takes every value in Lock",
              compared >= RECORDED - 10 && level_counts[0] >= compared / 5 && level_counts[1] >= compared / 5
              && level_counts[2] >= compared / 5 && level_counts[3] >= compared / 5,
              $sformatf("levels %0d %0d %0d %0d of %0d", level_counts[0], level_counts[1], level_counts[2],
                        level_counts[3], compared));
        check("corrected word adds back the level of its own comparison",
              mismatches[1] == 0 && mismatches[0] > compared / 2 && mismatches[2] > compared / 2,
              $sformatf("%0d mismatches, %0d and %0d with the level a cycle later or earlier",
                        mismatches[1], mismatches[0], mismatches[2]));
        check("corrected word within half a code of the phase at every comparison",
              worst_error[1] <= 0.5 && worst_error[0] > 0.5 && worst_error[2] > 0.5,
              $sformatf("worst %0.3f codes, %0.3f and %0.3f with the level a cycle later or earlier",
                        worst_error[1], worst_error[0], worst_error[2]));
        check("corrected word unbiased where the raw word reads 3/8 code low",
              corrected_error >= -0.125 && corrected_error <= 0.125 && raw_error >= -0.5 && raw_error <= -0.25,
              $sformatf("mean error %0.3f codes corrected, %0.3f raw", corrected_error, raw_error));
        mean_corrected(1000, mean);
        check("loop settles with the corrected word at the lock offset of +10 codes",
              mean >= 9.75 && mean <= 10.25 && locked, $sformatf("mean %0.3f codes", mean));

        // A negative lock offset puts clk_div ahead of the reference
        lock_offset = 6'b111010;
        start(1'b1);
        repeat (2000) @(posedge clk_div);
        mean_corrected(1000, mean);
        check("loop settles with the corrected word at a lock offset of -6 codes",
              mean >= -6.25 && mean <= -5.75 && locked, $sformatf("mean %0.3f codes", mean));
        lock_offset = 6'd10;
        tdc_step = 7.0;
        loop_model = 1'b0;
        frequency_offset = 0.0;
    endtask

    // Gain calibration with a known code dither. The trimmed gains come from
    // the measured gain alone, so a host that wrote its own gains gets the same.
    task automatic calibration_cases(input real step, input bit expect_error, input bit with_dither,
                                     input bit host_gains);
        int cycles;
        int expected;
        int level_counts[4];
        int worst;
        bit held;
        real used;
        real wanted;
        real used_i;
        real wanted_i;
        $display("-- gain calibration, TDC step %0.1f ps", step);
        reference_running = 1'b1;
        frequency_offset = 1.0e-4;
        loop_model = 1'b1;
        tdc_step = step;
        calibrate = 1'b1;
        dither = with_dither;
        therm = '0;
        if (host_gains) begin
            gain_p_mant = 5'd19;
            gain_p_shift = 4'd3;
            gain_i_mant = 5'd25;
            gain_i_shift = 4'd11;
            p_limit = 8'd24;
            bank_step_fine = 9'd168;
        end
        start(1'b1);
        cycles = 0;
        while (!dut.calibrated && !dut.cal_error && cycles < 40000) begin
            @(posedge clk_div);
            cycles++;
        end
        expected = $rtoi(4096.0 * (FINE_STEP * REF_PERIOD / step) / 0.02);
        used = real'(dut.used_p_mant) / real'(1 << dut.used_p_shift);
        wanted = 26.0 / 16.0 * 4096.0 / real'(dut.measured_gain);
        used_i = real'(dut.used_i_mant) / real'(1 << dut.used_i_shift);
        wanted_i = 18.0 / 2048.0 * 4096.0 / real'(dut.measured_gain);
        if (expect_error)
            check("calibration out of range keeps the defaults", dut.cal_error && !dut.calibrated
                  && dut.used_p_mant == gain_p_mant && dut.used_p_shift == gain_p_shift
                  && dut.used_p_limit == p_limit,
                  $sformatf("gain %0d, error %0b", dut.measured_gain, dut.cal_error));
        else begin
            check("measured loop gain", dut.calibrated && !dut.cal_error
                  && dut.measured_gain >= expected * 90 / 100 && dut.measured_gain <= expected * 110 / 100,
                  $sformatf("gain %0d, expected %0d, after %0d cycles", dut.measured_gain, expected, cycles));
            check("P gain trimmed within 6.25 %", used >= wanted * 0.9375 && used <= wanted * 1.0625,
                  $sformatf("%0d / 2^%0d = %f, wanted %f", dut.used_p_mant, dut.used_p_shift, used, wanted));
            check("I gain trimmed within 6.25 %", used_i >= wanted_i * 0.9375 && used_i <= wanted_i * 1.0625,
                  $sformatf("%0d / 2^%0d", dut.used_i_mant, dut.used_i_shift));
            check("P limit and bank step in codes of the measured gain and a 5.9 ps converter step",
                  dut.used_p_limit == (115706 + dut.measured_gain / 2) / dut.measured_gain
                  && dut.used_bank_step == (786802 + dut.measured_gain / 2) / dut.measured_gain,
                  $sformatf("limit %0d, bank step %0d", dut.used_p_limit, dut.used_bank_step));
        end

        // The reference dither takes every level after the calibration, and the loop holds
        if (with_dither) begin
            repeat (600) @(posedge clk_div);
            level_counts = '{0, 0, 0, 0};
            worst = 0;
            held = 1'b1;
            repeat (400) begin
                @(negedge clk_div);
                #1.0 level_counts[dither_level]++;
                if ($signed(word) - 10 > worst) worst = $signed(word) - 10;
                if (10 - $signed(word) > worst) worst = 10 - $signed(word);
                held &= locked;
            end
            check("reference dither takes every level after the calibration and the loop holds",
                  level_counts[0] >= 60 && level_counts[1] >= 60 && level_counts[2] >= 60 && level_counts[3] >= 60
                  && held && worst <= 4,
                  $sformatf("levels %0d %0d %0d %0d of 400, worst word %0d from the lock offset, locked %0b",
                            level_counts[0], level_counts[1], level_counts[2], level_counts[3], worst, held));
        end
        calibrate = 1'b0;
        dither = 1'b1;
        gain_p_mant = 5'd26;
        gain_p_shift = 4'd4;
        gain_i_mant = 5'd18;
        gain_i_shift = 4'd11;
        p_limit = 8'd47;
        bank_step_fine = 9'd168;
        tdc_step = 7.0;
        loop_model = 1'b0;
        frequency_offset = 0.0;
    endtask

    initial begin
        $display("avert_logic smoke bench");
        if ($value$plusargs("vcd=%s", vcd_file)) begin
            register_cases();
            loop_cases();
        end
        register_cases();
        decoder_cases();
        filter_cases();
        code_cases();
        bridge_clock_cases();
        monitor_cases();
        loop_cases();
        fll_cases();
        decimator_cases();
        recentre_cases();
        slew_cases();
        lock_offset_cases();
        reference_dither_cases();
        holdover_cases();
        coarse_cases();
        calibration_cases(7.0, 1'b0, 1'b1, 1'b0);
        calibration_cases(10.0, 1'b0, 1'b0, 1'b1);
        calibration_cases(40.0, 1'b1, 1'b0, 1'b1);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "smoke bench failed");
        $finish;
    end

endmodule
