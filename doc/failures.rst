Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that showed them.

