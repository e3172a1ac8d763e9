# iq_buf took the whole tank capacitance budget

The first iq_buf used 20 um lvt input pairs. In an .ac run at 3.75 GHz each buffer input put 30 fF on its tank node. That is the whole capacitance the QVCO allows for a node, before cml_div2 is counted. The input pairs are now 12 um with the loads raised from 257 to 290 ohm. Each input then presents 17 fF, and the output still reaches 0.56 V differential peak into 100 fF at 3.75 GHz.
