// LC oscillator with its coil: frequency from the fitted band and vctrl table, phase as a real.
`timescale 1ps / 1fs

module vco_core_model
    import analog_model_pkg::*;
(
    input  logic [3:0] band,
    input  real        vctrl,
    input  logic       ready,           // bias currents flowing
    output logic       clock,           // high while tank_p is above tank_n
    output real        phase,           // cycles, at phase_time; rising crossings at whole cycles
    output real        phase_time,      // s
    output real        frequency        // Hz
);

    function automatic void report(string what);
        model_error($realtime * 1e-12, "vco_core", what);
    endfunction

    function automatic real now_seconds();
        return $realtime * 1e-12;
    endfunction

    localparam int MAXIMUM_POINTS = 16;

    real    vdd;
    real    startup_time;
    real    lag_share;
    real    lag_time;
    real    steady;                 // V, the vctrl in use since the last retune
    real    lagging;                // V, vctrl through the first-order lag
    int     band_in_use = 0;        // since the last retune
    real    retuned = 0.0;          // Hz, the frequency that the last retune set
    int     points;
    real    table_vctrl [MAXIMUM_POINTS];
    real    table_frequency [16][MAXIMUM_POINTS];
    logic   running;
    longint half_cycles;
    int     start_count = 0;
    bit     outside = 1'b0;         // vctrl beyond a rail

    // TABLE
    initial begin
        clock = 1'b0;
        running = 1'b0;
        phase = 0.0;
        phase_time = 0.0;
        frequency = 0.0;
        half_cycles = 0;
        steady = 0.0;
        lagging = 0.0;
        wait (parameters_ready);
        vdd = model_parameter("vdd");
        startup_time = model_parameter("vco_startup_time");
        lag_share = model_parameter("vco_lag_share");
        lag_time = model_parameter("vco_lag_time");
        if (lag_share <= -1.0 || lag_share >= 1.0 || lag_time <= 0.0)
            report("vco_lag_share must lie between -1 and 1 and vco_lag_time must be positive");
        points = $rtoi(model_parameter("vco_points"));
        if (points < 2 || points > MAXIMUM_POINTS) begin
            report($sformatf("vco_points is %0d, 2 to %0d are allowed", points, MAXIMUM_POINTS));
            points = 2;
        end
        for (int point = 0; point < points; point++) begin
            table_vctrl[point] = model_parameter($sformatf("vco_vctrl_%0d", point));
            for (int code = 0; code < 16; code++)
                table_frequency[code][point] = model_parameter($sformatf("vco_frequency_%0d_%0d", code, point));
        end
        check_table();
    end

    // The band search and the loop's sign rest on these, so a fit that breaks them is an error.
    function automatic void check_table();
        for (int point = 1; point < points; point++) begin
            if (table_vctrl[point] <= table_vctrl[point - 1])
                report("vco_vctrl points must rise");
            for (int code = 0; code < 16; code++)
                if (table_frequency[code][point] <= table_frequency[code][point - 1])
                    report($sformatf("K_VCO of band %0d is not positive between points %0d and %0d",
                                                      code, point - 1, point));
        end
        for (int code = 1; code < 16; code++)
            for (int point = 0; point < points; point++)
                if (table_frequency[code][point] <= table_frequency[code - 1][point])
                    report($sformatf("band %0d is not above band %0d at point %0d", code, code - 1, point));
    endfunction

    // Linear between the points and along the end segments beyond them.
    function automatic real tuned(int code, real control);
        int segment = 0;
        while (segment < points - 2 && control > table_vctrl[segment + 1]) segment++;
        return table_frequency[code][segment] + (control - table_vctrl[segment])
               * (table_frequency[code][segment + 1] - table_frequency[code][segment])
               / (table_vctrl[segment + 1] - table_vctrl[segment]);
    endfunction

    // PHASE
    // The tuning voltage is vctrl with vco_lag_share of it through a first-order lag of vco_lag_time,
    // as the oscillator's vctrl step shows. Over every interval since the last retune vctrl is constant,
    // so the lagging part decays exponentially towards it, and within one segment of the table the phase
    // gains the frequency at the interval's mean tuning voltage times its length. The frequency output
    // is taken afresh only at each change of vctrl, band or bias, because retuning it at every half
    // cycle doubled the logic bench's time for a few femtoseconds. It is integrated as it stands, so
    // that a testbench can force it, and the lag adds its move since the last retune.
    task automatic advance();
        real time_now = now_seconds();
        real interval = time_now - phase_time;
        real fading;
        if (interval > 0.0 && lag_time > 0.0) begin
            fading = $exp(-interval / lag_time);
            phase = phase + frequency * interval;
            if (frequency > 0.0)
                phase = phase + interval * (tuned(band_in_use, steady + lag_share * (lagging - steady) * lag_time
                                                                / interval * (1.0 - fading)) - retuned);
            lagging = steady + (lagging - steady) * fading;
        end else begin
            phase = phase + frequency * interval;
        end
        phase_time = time_now;
    endtask

    task automatic retune();
        advance();
        steady = vctrl;
        // An unknown band keeps the last frequency, and its own check reports it.
        if (!$isunknown(band)) band_in_use = band;
        if (!running) retuned = 0.0;
        else if (!$isunknown(band)) retuned = tuned(band_in_use, steady + lag_share * (lagging - steady));
        frequency = retuned;
    endtask

    // Each excursion of vctrl is reported once, where it starts.
    always @(vctrl) begin
        if (parameters_ready && (vctrl < 0.0 || vctrl > vdd) && !outside)
            report($sformatf("vctrl %0.4f V is outside 0 to %0.3f V", vctrl, vdd));
        outside = parameters_ready && (vctrl < 0.0 || vctrl > vdd);
        retune();
    end

    always @(band) begin
        if ($realtime > 0 && $isunknown(band)) report("band is unknown");
        retune();
    end

    // START AND STOP
    always @(ready) begin
        if ($realtime > 0 && $isunknown(ready)) report("bias ready is unknown");
        start_count++;
        if (ready !== 1'b1) begin
            advance();
            running = 1'b0;
            frequency = 0.0;
            clock = 1'b0;
        end else begin
            start_after(start_count);
        end
    end

    task automatic start_after(int count);
        fork
            begin
                #(startup_time * 1e12);
                if (count == start_count && ready === 1'b1) begin
                    advance();
                    steady = vctrl;
                    lagging = vctrl;
                    phase = $ceil(phase);
                    half_cycles = 2 * $rtoi(phase);
                    clock = 1'b1;
                    running = 1'b1;
                    retune();
                end
            end
        join_none
    endtask

    // CROSSINGS
    // Each crossing is placed where the phase reaches the next half cycle. If the frequency has
    // fallen while waiting, the rest of the way is waited for too.
    always begin
        real target;
        real remaining;
        wait (running === 1'b1 && frequency > 0.0);
        advance();
        target = (half_cycles + 1) / 2.0;
        remaining = (target - phase) / frequency;
        if (remaining > 1e-15) begin
            #(remaining * 1e12);
        end else if (running) begin
            half_cycles++;
            clock = half_cycles % 2 == 0;
        end
    end

endmodule
