# DCO bands 0 and 1 barely overlapping at the slow corner

With 1.5 um bank units, benches/dco.sp at the slow corner gave overlap_pct = 3.5 against the limit of 10. The worst pair was bands 0 and 1, because at cap high the first band step (13.6%) was nearly as large as the DAC span of band 1 (14.1%), and the span is smallest in the top bands. The unit was cut to 1.35 um, which brought the first step to 11.4% at slow and the overlap to 18.5%, while the bottom of the range at the fast corner rose from 442 to 504 MHz.
