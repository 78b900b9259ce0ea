import numpy as np, sys, glob
for f in sorted(glob.glob("/tmp/review/e1t/*.txt")):
    d=np.loadtxt(f,skiprows=1)
    t,vo,vi,xcm,ocm=d.T
    m=t>=5e-3; t0=t[m]; 
    tu=np.linspace(5e-3,45e-3,400001)[:-1]
    vo_u=np.interp(tu,t,vo); vi_u=np.interp(tu,t,vi)
    def amp(x,fr): return 2*abs(np.mean(x*np.exp(-2j*np.pi*fr*tu)))
    g=amp(vo_u,1e3)/amp(vi_u,1e3)
    sb=(amp(vo_u,950)+amp(vo_u,1050))/2/amp(vo_u,1e3)
    dm50=amp(vo_u,50)
    # instantaneous envelope gain per 1 ms window
    env=[]
    for k in range(40):
        w=(tu>=5e-3+k*1e-3)&(tu<6e-3+k*1e-3)
        a=2*abs(np.mean(vo_u[w]*np.exp(-2j*np.pi*1e3*tu[w])))
        b=2*abs(np.mean(vi_u[w]*np.exp(-2j*np.pi*1e3*tu[w])))
        env.append(20*np.log10(a/b))
    print(f.split('/')[-1], f"gain={20*np.log10(g):.3f}dB sideband={100*sb:.2f}% dm50={dm50*1e3:.3f}mV xcm pp={1e3*(xcm[m].max()-xcm[m].min()):.1f}mV envelope min/max {min(env):.3f}/{max(env):.3f} dB")
