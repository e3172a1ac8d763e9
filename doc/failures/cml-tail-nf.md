# Tail currents ran 12% high without ngbehavior=hsa

The cml_dev testbench was run once from a folder without the .spiceinit that sets ngbehavior=hsa. The fingered tails (nf=26 and nf=120) then carried 21.4 uA a finger against 18.9 uA in the w=2 l=0.5 mirror device, so cml_div2 drew 1.19 mA instead of 1.07 mA and iq_buf 8.9 mW instead of 8.0 mW. With hsa set, each finger carries exactly the current of the mirror device. Every deck that simulates these blocks must run with ngbehavior=hsa.
