* an instance of a subcircuit that exists nowhere
xmystery d1 g1 s1 mystery_cell
