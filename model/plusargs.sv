// Plusargs of the model's testbenches

`timescale 1ns / 1ps

package model_plusargs;

    // Read one figure, stopping the bench named on a missing or garbled one
    function automatic real number(input string bench, input string name);
        string text;
        string rest;
        real   value;

        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "%s: +%s is missing", bench, name);
        if ($sscanf(text, "%f%s", value, rest) != 1 || value != value)
            $fatal(1, "%s: +%s=%s is not a number", bench, name, text);
        return value;
    endfunction

endpackage
