// Priority encoder reference model

// scan from index 0 upward
function automatic logic [4:0] lowest_match(input logic [15:0] vector);
    for (int index = 0; index < 16; index++)
        if (vector[index] === 1'b1)
            return {1'b1, 4'(index)};
    return 5'd0;
endfunction

// predict the outputs after an edge that captures these inputs
function automatic logic [4:0] expected_outputs(input logic search, input logic [15:0] vector);
    logic [4:0] found;
    found = lowest_match(vector);
    if (search === 1'b1 && found[4])
        return {1'b1, found[3:0]};
    return 5'd0;
endfunction
