* ------------------------------------------------------------------------------
* ref_buf.sp    reference squaring buffer, true and complement
* ------------------------------------------------------------------------------
.subckt ref_buf ref_in refclk refclk_b vdd vss

* input stage
Np1 sq   ref_in vdd vdd pmos_lvt l=20n nfin=3  $ small load on the kit buffer
Nn1 sq   ref_in vss vss nmos_lvt l=20n nfin=3  $ matches Np1 for equal edges

* true output
Np2 refclk sq vdd vdd pmos_lvt l=20n nfin=8    $ about 10 fF of clock pins and bridge
Nn2 refclk sq vss vss nmos_lvt l=20n nfin=8    $ matches Np2

* complement output
Np3 refclk_b refclk vdd vdd pmos_lvt l=20n nfin=3  $ light load, one gate behind refclk
Nn3 refclk_b refclk vss vss nmos_lvt l=20n nfin=3  $ matches Np3

* wire load
Csq       sq       vss {cwire}
Crefclk   refclk   vss {cwire}
Crefclk_b refclk_b vss {cwire}
.ends ref_buf
