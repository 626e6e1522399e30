// Avert logic smoke bench

`timescale 1ps / 1fs

module smoke_bench;

    localparam real REF_PERIOD = 6666.667;
    localparam real TDC_STEP   = 7.0;
    localparam real FINE_STEP  = 21.0e-6;
    localparam int  ONE_STEP   = 2880;

    // Ports
    logic        clk_div = 1'b0;
    logic        ref_in = 1'b0;
    logic        resetb = 1'b0;
    logic        enable = 1'b0;
    logic        start_locked = 1'b0;
    logic [63:0] therm = '0;
    logic        sign = 1'b0;
    logic        done = 1'b0;
    logic        up = 1'b0;
    logic        down = 1'b0;
    logic        mod_bit = 1'b0;
    logic        timeout = 1'b0;
    logic        stored_valid = 1'b0;
    logic [5:0]  stored_bank = 6'd32;
    logic [8:0]  stored_fine = 9'd256;
    logic [15:0] stored_setpoint = 16'd16384;
    logic [4:0]  gain_p_mant = 5'd26;
    logic [3:0]  gain_p_shift = 4'd4;
    logic [4:0]  gain_i_mant = 5'd18;
    logic [3:0]  gain_i_shift = 4'd11;
    logic [4:0]  fll_mant = 5'd29;
    logic [3:0]  fll_shift = 4'd8;
    logic [7:0]  p_limit = 8'd47;
    logic [8:0]  bank_step_fine = 9'd168;
    logic [15:0] bank_half_step = 16'd46;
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
        forever begin
            if (reference_running) begin
                #(reference_period / 2.0 + reference_delay) ref_in = 1'b1;
                reference_delay = 0.0;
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
            half = loop_model ? REF_PERIOD / 2.0 / dco_ratio() : REF_PERIOD / 2.0;
            #half clk_div = 1'b0;

            // Hold the low phase while align is armed and restart on the
            // reference, or after 50 ns with a timeout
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
                        fork
                            begin
                                repeat (3) @(posedge clk_div);
                                timeout = 1'b0;
                            end
                        join_none
                    end
                join_any
                disable hold;
                restart_count++;
            end
        end
    end

    // Phase detector and TDC model
    always @(posedge clk_div) begin
        real now;
        real lead;
        real lag;
        int  codes;
        now = $realtime;
        if (loop_model && reference_running) begin
            lead = now - last_reference;
            lag  = last_reference + reference_period - now;
            #2000.0;
            if (lead <= lag) begin
                codes = $rtoi(lead / TDC_STEP + 0.5);
                sign  = 1'b1;
            end else begin
                codes = $rtoi(lag / TDC_STEP + 0.5);
                sign  = 1'b0;
            end
            therm = (codes >= 64) ? '1 : (64'd1 << codes) - 64'd1;
        end else if (loop_model) begin
            down = 1'b1;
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

    task automatic start(input bit locked_start);
        enable = 1'b0;
        resetb = 1'b0;
        start_locked = locked_start;
        repeat (3) @(posedge clk_div);
        #100.0;
        resetb = 1'b1;
        enable = 1'b1;
        repeat (4) @(posedge clk_div);
    endtask

    function automatic int signed_word();
        return $signed(word);
    endfunction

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
        p_limit = 8'd20;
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
    endtask

    // Bank re-centring and clamps in Lock
    task automatic code_cases();
        int last_bank;
        int last_fine;
        bit joint;
        $display("-- re-centring and clamps");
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
        while (mode != 3'd4 && cycles < 4000) begin
            @(posedge clk_div);
            saw_acquire |= (mode == 3'd1);
            saw_pull_in |= (mode == 3'd3);
            cycles++;
        end
        check("enable to Lock through Acquire and Pull-in", mode == 3'd4 && saw_acquire && saw_pull_in && locked,
              $sformatf("mode %0d after %0d cycles", mode, cycles));
        check("divider restarted once", restart_count - restart_before >= 1 && !align,
              $sformatf("%0d restarts", restart_count - restart_before));

        // Settle and look at the residual phase error
        repeat (1500) @(posedge clk_div);
        worst = 0;
        repeat (300) begin
            @(posedge clk_div);
            if ($signed(word) > worst) worst = $signed(word);
            if (-$signed(word) > worst) worst = -$signed(word);
        end
        if (vcd_file != "") begin
            $display("recorded the closed-loop ports in %s", vcd_file);
            $finish;
        end
        check("residual phase error", worst <= 4 && mode == 3'd4,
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

        // Reference loss in Lock returns to Acquire on an older integral code
        reference_running = 1'b0;
        fine_last = fine;
        largest_step = 0;
        cycles = 0;
        while (mode != 3'd1 && cycles < 200) begin
            @(posedge clk_div);
            step = int'(fine) - fine_last;
            if (step < 0) step = -step;
            if (step > largest_step) largest_step = step;
            fine_last = fine;
            cycles++;
        end
        repeat (20) @(posedge clk_div);
        check("loss in Lock returns to Acquire", mode == 3'd1 && !locked,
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

    initial begin
        $display("avert_logic smoke bench");
        if ($value$plusargs("vcd=%s", vcd_file))
            loop_cases();
        decoder_cases();
        filter_cases();
        code_cases();
        bridge_clock_cases();
        monitor_cases();
        loop_cases();
        fll_cases();
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "smoke bench failed");
        $finish;
    end

endmodule
