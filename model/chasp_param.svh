// The bench passes every figure as +name=value. A name left out keeps the design value given
// here, unless +require_params is set, as the benches do, so that a figure never goes missing unseen.
function automatic real take(input string name, input real design_value);
    real value;
    if ($value$plusargs({name, "=%f"}, value))
        return value;
    if ($test$plusargs("require_params"))
        $fatal(1, "%m: no +%s given", name);
    return design_value;
endfunction
