* Code steps of the 8-tap codes benches

* every tap steps together through SIGN 0 and 1, MAG 0 to 15, 1 ns each, 100 ps edges
vdrive_sign drive_sign 0 pwl(0 {0*vdig} 16.0n {0*vdig} 16.1n {1*vdig})
vdrive_mag0 drive_mag0 0 pwl(0 {0*vdig} 1.0n {0*vdig} 1.1n {1*vdig} 2.0n {1*vdig} 2.1n {0*vdig} 3.0n {0*vdig} 3.1n {1*vdig} 4.0n {1*vdig} 4.1n {0*vdig} 5.0n {0*vdig} 5.1n {1*vdig} 6.0n {1*vdig} 6.1n {0*vdig} 7.0n {0*vdig} 7.1n {1*vdig} 8.0n {1*vdig} 8.1n {0*vdig} 9.0n {0*vdig} 9.1n {1*vdig} 10.0n {1*vdig} 10.1n {0*vdig} 11.0n {0*vdig} 11.1n {1*vdig} 12.0n {1*vdig} 12.1n {0*vdig} 13.0n {0*vdig} 13.1n {1*vdig} 14.0n {1*vdig} 14.1n {0*vdig} 15.0n {0*vdig} 15.1n {1*vdig} 16.0n {1*vdig} 16.1n {0*vdig} 17.0n {0*vdig} 17.1n {1*vdig} 18.0n {1*vdig} 18.1n {0*vdig} 19.0n {0*vdig} 19.1n {1*vdig} 20.0n {1*vdig} 20.1n {0*vdig} 21.0n {0*vdig} 21.1n {1*vdig} 22.0n {1*vdig} 22.1n {0*vdig} 23.0n {0*vdig} 23.1n {1*vdig} 24.0n {1*vdig} 24.1n {0*vdig} 25.0n {0*vdig} 25.1n {1*vdig} 26.0n {1*vdig} 26.1n {0*vdig} 27.0n {0*vdig} 27.1n {1*vdig} 28.0n {1*vdig} 28.1n {0*vdig} 29.0n {0*vdig} 29.1n {1*vdig} 30.0n {1*vdig} 30.1n {0*vdig} 31.0n {0*vdig} 31.1n {1*vdig})
vdrive_mag1 drive_mag1 0 pwl(0 {0*vdig} 2.0n {0*vdig} 2.1n {1*vdig} 4.0n {1*vdig} 4.1n {0*vdig} 6.0n {0*vdig} 6.1n {1*vdig} 8.0n {1*vdig} 8.1n {0*vdig} 10.0n {0*vdig} 10.1n {1*vdig} 12.0n {1*vdig} 12.1n {0*vdig} 14.0n {0*vdig} 14.1n {1*vdig} 16.0n {1*vdig} 16.1n {0*vdig} 18.0n {0*vdig} 18.1n {1*vdig} 20.0n {1*vdig} 20.1n {0*vdig} 22.0n {0*vdig} 22.1n {1*vdig} 24.0n {1*vdig} 24.1n {0*vdig} 26.0n {0*vdig} 26.1n {1*vdig} 28.0n {1*vdig} 28.1n {0*vdig} 30.0n {0*vdig} 30.1n {1*vdig})
vdrive_mag2 drive_mag2 0 pwl(0 {0*vdig} 4.0n {0*vdig} 4.1n {1*vdig} 8.0n {1*vdig} 8.1n {0*vdig} 12.0n {0*vdig} 12.1n {1*vdig} 16.0n {1*vdig} 16.1n {0*vdig} 20.0n {0*vdig} 20.1n {1*vdig} 24.0n {1*vdig} 24.1n {0*vdig} 28.0n {0*vdig} 28.1n {1*vdig})
vdrive_mag3 drive_mag3 0 pwl(0 {0*vdig} 8.0n {0*vdig} 8.1n {1*vdig} 16.0n {1*vdig} 16.1n {0*vdig} 24.0n {0*vdig} 24.1n {1*vdig})
