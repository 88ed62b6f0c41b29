kind = "cells"
kit = "nokit"

[[spec]]
name = "row"
