`timescale 1ns/1fs

package model_params;

    string keys[$];
    int    starts[$];
    int    counts[$];
    real   values[$];
    bit    loaded = 0;

    // lines of "key count value..." from the file named by +params=
    function automatic void load();
        string path;
        string key;
        int file;
        int count;
        real value;
        if (loaded)
            return;
        loaded = 1;
        if (!$value$plusargs("params=%s", path)) begin
            $display("error no +params= file given");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error cannot open %s", path);
            $fatal(1);
        end
        while ($fscanf(file, "%s %d", key, count) == 2) begin
            keys.push_back(key);
            starts.push_back(values.size());
            counts.push_back(count);
            for (int i = 0; i < count; i++) begin
                if ($fscanf(file, "%f", value) != 1) begin
                    $display("error parameter %s is short of values", key);
                    $fatal(1);
                end
                values.push_back(value);
            end
        end
        $fclose(file);
    endfunction

    function automatic int find(string key);
        load();
        foreach (keys[i])
            if (keys[i] == key)
                return i;
        return -1;
    endfunction

    function automatic bit exists(string key);
        return find(key) >= 0;
    endfunction

    function automatic int size(string key);
        int slot;
        slot = find(key);
        return slot < 0 ? 0 : counts[slot];
    endfunction

    function automatic real get(string key, int index = 0);
        int slot;
        slot = find(key);
        if (slot < 0 || index < 0 || index >= counts[slot]) begin
            $display("error parameter %s[%0d] missing", key, index);
            $fatal(1);
        end
        return values[starts[slot] + index];
    endfunction

    function automatic real get_or(string key, real fallback);
        return exists(key) ? get(key) : fallback;
    endfunction

endpackage
