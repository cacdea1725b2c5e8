# Design notes

Each entry is a design failure met while the lane was built, with its cause and its fix.

## Bias line

The first bias reference had no beta helper. The lane's tails draw about 100 uA of base current
in all, as much as the reference itself, so every tail came out low. A follower now drives the line
from the reference collector, and each block group gets its own 100 ohm branch with local
decoupling to keep one group's kickback out of the others.
