* a card that the probes cannot read
q1 d1 g1 s1 npnmodel
