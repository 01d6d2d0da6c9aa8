# Project slices
