// Block parameters and random draws shared by the model.
//
// A block looks up each parameter by name in the file given by +parameters=FILE
// (one "name value" line each, written by the characterisation). Without the
// plusarg every block is ideal. With it, a name the file lacks is an error,
// so a characterisation that lost a figure cannot run on a default.
package model_parameters;

    function automatic real value(input string name, input real ideal);
        string path, key;
        real number;
        integer file, count;
        bit found;

        if (!$value$plusargs("parameters=%s", path))
            return ideal;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open parameter file %s", path);
        found = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", key, number);
            if (count != 2)
                $fatal(1, "unreadable line in %s near %s", path, key);
            if (key == name) begin
                value = number;
                found = 1;
            end
        end
        $fclose(file);
        if (!found)
            $fatal(1, "%s holds no %s", path, name);
    endfunction

    // switches given as +noise=1 and +mismatch=1
    function automatic bit enabled(input string name);
        integer on;
        if (!$value$plusargs({name, "=%d"}, on))
            return 0;
        return on != 0;
    endfunction

    function automatic integer seed_of(input string name, input integer fallback);
        integer seed;
        if (!$value$plusargs({name, "=%d"}, seed))
            return fallback;
        return seed;
    endfunction

endpackage
