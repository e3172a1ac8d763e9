# Balance search in the testbench pointed 3 ps off at ss

The testbench first found the detector balance point as the zero of outn - outp 100 ps after the ref edge. At ss this zero was more than 3 ps away from the offset where the decision really changes, because the slewing inputs still steer the latch after 100 ps. The check at 1 ps on either side then failed, although the detector itself decided correctly. The search now uses the time that the comparator outputs take to split by 1.2 V, turned into a signed weight exp(-t/20 ps). That weight is zero exactly at the balance point, and both 1 ps checks pass at tt, ss and ff.
