# Sizing runs and ngspice mode

Early detector sizing runs were made in a folder without the project's .spiceinit, so ngspice ran without ngbehavior=hsa. In that mode a 20-finger tail device carried 991 uA where the bench, run from the project root, gave 935 uA, and the detector lost about 2 mV of output between the two. Sizing runs now copy .spiceinit into their folder.
