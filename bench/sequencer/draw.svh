// fixed-seed xorshift on the bench's own state
function automatic int draw(int range);
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state % range;
endfunction
