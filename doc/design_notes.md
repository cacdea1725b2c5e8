# Design notes

Each entry is a design failure met while the lane was built, with its cause and its fix.
