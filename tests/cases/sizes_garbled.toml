# a value without its quotes

[[cell]]
name      = "a"
layout    = build/sizes/mag/a.mag
schematic = "cells/sizes/a.spice"
