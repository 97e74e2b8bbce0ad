// Parameter store and error count shared by the real-number models of the analog macro.
`timescale 1ps / 1fs

package analog_model_pkg;

    // STORE
    string names[$];
    real   values[$];
    bit    from_file[$];
    bit    used[$];
    bit    parameters_ready = 1'b0;
    string parameter_file = "";

    int model_errors = 0;

    // ERRORS
    // Every model check ends here, so a testbench can add the count to its own failures.
    // Icarus cannot take $realtime inside a package, so the caller passes its time.
    function automatic void model_error(real at, string where, string what);
        model_errors++;
        $display("MODEL ERROR at %0.3f ns in %s: %s", at * 1e9, where, what);
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // PUMP COMPLIANCE
    // A pump's current falls linearly to zero over the last compliance volts before the rail it
    // drives towards, so vctrl settles short of the rails as the transistor pumps do.
    function automatic real compliant(real current, real vctrl, real vdd, real compliance);
        real room = current > 0.0 ? vdd - vctrl : vctrl;
        if (room <= 0.0) return 0.0;
        if (room >= compliance) return current;
        return current * room / compliance;
    endfunction

    // ACCESS
    function automatic int find(string name);
        foreach (names[index])
            if (names[index] == name) return index;
        return -1;
    endfunction

    function automatic void set_parameter(string name, real value);
        int index = find(name);
        if (index < 0) begin
            names.push_back(name);
            values.push_back(value);
            from_file.push_back(1'b0);
            used.push_back(1'b0);
        end else begin
            values[index] = value;
        end
    endfunction

    function automatic bit has_parameter(string name);
        return find(name) >= 0;
    endfunction

    // A missing name ends the run, because a model with a silent default would pass on a stale file.
    function automatic real model_parameter(string name);
        int index = find(name);
        if (index < 0) begin
            $display("MODEL ERROR: parameter %s is not in %s", name, parameter_file);
            $fatal(1, "missing model parameter");
        end
        used[index] = 1'b1;
        return values[index];
    endfunction

    // LOADING
    // Lines are "name value" in SI units; a line starting with # is a comment. Anything else, a
    // repeated name or a value that is not a finite number ends the run.
    task automatic load_parameters(string file);
        int    handle;
        int    number;
        int    fields;
        string line;
        string name;
        string extra;
        real   value;

        parameter_file = file;
        handle = $fopen(file, "r");
        if (handle == 0) begin
            $display("MODEL ERROR: cannot open parameter file %s", file);
            $fatal(1, "no parameter file");
        end
        number = 0;
        while ($fgets(line, handle)) begin
            number++;
            name = "";
            extra = "";
            fields = $sscanf(line, "%s %g %s", name, value, extra);
            if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
            if (fields != 2 || value != value || value - value != 0.0) begin
                $display("MODEL ERROR: %s line %0d is not \"name value\": %s", file, number, line);
                $fatal(1, "garbled parameter file");
            end
            if (find(name) >= 0) begin
                $display("MODEL ERROR: %s line %0d repeats %s", file, number, name);
                $fatal(1, "garbled parameter file");
            end
            set_parameter(name, value);
            from_file[find(name)] = 1'b1;
        end
        $fclose(handle);
        if (names.size() == 0) begin
            $display("MODEL ERROR: %s holds no parameter", file);
            $fatal(1, "empty parameter file");
        end
    endtask

    // A name in the file that no model reads is a typo or a stale fit, so it counts as an error.
    function automatic void check_unused();
        foreach (names[index])
            if (from_file[index] && !used[index])
                model_error(0.0, "parameters", $sformatf("%s in %s is read by no model", names[index], parameter_file));
    endfunction

endpackage
