Design failures
===============

Each entry gives what failed, its cause and its fix, in the order they were met.

Bench stage: no model for the wide devices
------------------------------------------

The first bench stage stopped ngspice with "could not find a valid modelname" on the final gate driver and the main
switches. The kit bins g5v0d10v5 devices up to 100 um a finger, and those devices were written as one finger of 4 mm
and more. Every wide device now has nf set so that a finger is at most 60 um, with the junction areas of that finger
count.
