// Parameter file of a model, included in its module body. A line is blank, a
// comment from '#', or a name and a number with an optional comment after them.

    string file_names[$];
    real file_values[$];
    bit file_used[$];

    task automatic read_file(input string path);
        int handle;
        int line_number;
        int fields;
        int cut;
        string line;
        string name;
        string number;
        string extra;
        real value;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "%m: cannot open %s", path);
        line_number = 0;
        while ($fgets(line, handle)) begin
            line_number++;
            for (cut = 0; cut < line.len() && line[cut] != "#"; cut++) ;
            if (cut < line.len()) line = line.substr(0, cut - 1);
            name = "";
            number = "";
            fields = $sscanf(line, "%s %s %s", name, number, extra);
            if (fields <= 0 || name.len() == 0) continue;
            // A second scan catches a number with junk after it, such as 1.2x3
            if (fields != 2 || $sscanf(number, "%f%s", value, extra) != 1)
                $fatal(1, "%m: %s:%0d is not a name and a number", path, line_number);
            foreach (file_names[k])
                if (file_names[k] == name) $fatal(1, "%m: %s given twice in %s", name, path);
            file_names.push_back(name);
            file_values.push_back(value);
            file_used.push_back(0);
        end
        $fclose(handle);
    endtask

    function automatic real lookup_or_default(input string name, input bit required, input real fallback);
        foreach (file_names[k]) begin
            if (file_names[k] == name) begin
                file_used[k] = 1;
                return file_values[k];
            end
        end
        if (required) $fatal(1, "%m: no %s in the parameter file", name);
        return fallback;
    endfunction

    function automatic real lookup(input string name);
        return lookup_or_default(name, 1'b1, 0.0);
    endfunction

    // A name that nothing reads is a typo or a file for another model
    task automatic check_all_used();
        foreach (file_names[k])
            if (!file_used[k]) $fatal(1, "%m: unknown parameter %s", file_names[k]);
    endtask
