* SOURCE IMPEDANCES
rcut cut_source cut 500
rref ref_source ref 500
rpd pd_source pd 500
rtrim0 trim0_source trim0 500
rtrim1 trim1_source trim1 500
rtrim2 trim2_source trim2 500
vtrim0 trim0_source 0 {code0*vdd}
vtrim1 trim1_source 0 {code1*vdd}
vtrim2 trim2_source 0 {code2*vdd}

