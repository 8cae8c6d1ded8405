"""Model of errors and noise of patch_rectifier"""
